# spec test case: a file that never ends its loop
while 1 {}
