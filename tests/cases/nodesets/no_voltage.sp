* start file with a current
*
.nodeset v(xdut.x)=0.8254 i(xdut.y)=0.5806
