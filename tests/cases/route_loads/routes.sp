* ---------------------------------------------------------------------------
* routes.sp   estimated wire loads of the three routes
* ---------------------------------------------------------------------------
* The ports are listed in another order than the leaves use the nets.

.subckt routes B A C VSS
cwb     B     VSS  1f
cwa     A     VSS  1f
cwc     C     VSS  1f
.ends routes
