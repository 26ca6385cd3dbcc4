set block looping
for {} 1 {} {}
