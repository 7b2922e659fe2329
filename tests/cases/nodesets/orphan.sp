* start file that begins with a continuation
+ v(xdut.x)=0.8
