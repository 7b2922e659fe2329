* start file with a letter in a number
*
.nodeset v(xdut.x)=0.8254 v(xdut.y)=0.58O6
