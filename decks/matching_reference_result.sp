let ${prefix}idlin = ln(${sign} * i(va${prefix}i))
echo "RESULT ${key}.lnidlin $$&${prefix}idlin"
