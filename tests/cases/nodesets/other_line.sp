* start file with an initial condition
*
.nodeset v(xdut.y)=0.5806
.ic v(xdut.x)=0.8
