while 1 {}
set sizing {}
