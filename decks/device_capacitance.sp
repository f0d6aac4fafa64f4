let cgg_${card} = imag(i(vig_${card})) / (2 * pi * ${frequency})
echo "RESULT ${key}.cgg $$&cgg_${card}"
