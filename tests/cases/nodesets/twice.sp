* start file with a node set twice
*
.nodeset v(xdut.x)=0.8254
.nodeset v(xdut.x)=0.8
