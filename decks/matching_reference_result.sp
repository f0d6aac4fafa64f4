let ${key}.lnidlin = ln(${sign} * i(va${prefix}i))
print ${key}.lnidlin
