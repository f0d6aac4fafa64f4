let ${prefix}leak = abs(i(va${prefix}))
echo "RESULT ${key}.leakage $$&${prefix}leak"
