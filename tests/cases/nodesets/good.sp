* start file with comments and a continued line
.nodeset v(xdut.x)=0.8254
+ v(xdut.y)=0.5806

* OUT
.nodeset v(XDUT.nc)=0.9
