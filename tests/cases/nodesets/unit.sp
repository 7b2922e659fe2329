* start file with a unit
*
.nodeset v(xdut.x)=0.8254 v(xdut.y)=580m
