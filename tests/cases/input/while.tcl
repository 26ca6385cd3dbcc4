set block looping
while 1 {}
