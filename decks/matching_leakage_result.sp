let ${key}.leakage = abs(i(va${prefix}))
print ${key}.leakage
