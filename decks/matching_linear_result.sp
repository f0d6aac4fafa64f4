let ${key}.lnpair = ln(i(va${prefix}1) / i(va${prefix}2))
print ${key}.lnpair
