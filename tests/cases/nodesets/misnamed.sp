* start file with a misnamed node, from build/opamp/nodesets/tt.sp
* operating point predicted at tt (tt, 27 C, 1.8 V)
* xdut, OUT at 0.9 V
.nodeset v(xdut.x)=0.8254 v(xdut.y)=0.5806 v(xdut.xr)=0.8269 v(xdut.yr)=0.5821
+ v(xdut.svv)=0.8088 v(xdut.d1)=0.5760 v(xdut.tail)=0.1938 v(xdut.fd)=0.5483
+ v(xdut.nt)=0.5908 v(xdut.nbp)=0.6030 v(xdut.nc)=0.9000
