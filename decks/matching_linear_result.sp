let ${prefix}pair = ln(i(va${prefix}1) / i(va${prefix}2))
echo "RESULT ${key}.lnpair $$&${prefix}pair"
