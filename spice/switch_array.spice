* censlew footer switch: 20 units of 10 um, 200 um in all

.subckt switch_array sl vgnd vss
* estimated wire loads
* Gate strap of poly and met1 along the row, about 5 ohm and 1 fF a unit. The
* drain and source rails are wide met2, about 0.01 ohm a unit.
rg0 sl gate0 5
cg0 gate0 vss 1f
rd0 vgnd drain0 0.01
rs0 vss source0 0.01
xunit0 gate0 drain0 source0 switch_unit
rg1 gate0 gate1 5
cg1 gate1 vss 1f
rd1 drain0 drain1 0.01
rs1 source0 source1 0.01
xunit1 gate1 drain1 source1 switch_unit
rg2 gate1 gate2 5
cg2 gate2 vss 1f
rd2 drain1 drain2 0.01
rs2 source1 source2 0.01
xunit2 gate2 drain2 source2 switch_unit
rg3 gate2 gate3 5
cg3 gate3 vss 1f
rd3 drain2 drain3 0.01
rs3 source2 source3 0.01
xunit3 gate3 drain3 source3 switch_unit
rg4 gate3 gate4 5
cg4 gate4 vss 1f
rd4 drain3 drain4 0.01
rs4 source3 source4 0.01
xunit4 gate4 drain4 source4 switch_unit
rg5 gate4 gate5 5
cg5 gate5 vss 1f
rd5 drain4 drain5 0.01
rs5 source4 source5 0.01
xunit5 gate5 drain5 source5 switch_unit
rg6 gate5 gate6 5
cg6 gate6 vss 1f
rd6 drain5 drain6 0.01
rs6 source5 source6 0.01
xunit6 gate6 drain6 source6 switch_unit
rg7 gate6 gate7 5
cg7 gate7 vss 1f
rd7 drain6 drain7 0.01
rs7 source6 source7 0.01
xunit7 gate7 drain7 source7 switch_unit
rg8 gate7 gate8 5
cg8 gate8 vss 1f
rd8 drain7 drain8 0.01
rs8 source7 source8 0.01
xunit8 gate8 drain8 source8 switch_unit
rg9 gate8 gate9 5
cg9 gate9 vss 1f
rd9 drain8 drain9 0.01
rs9 source8 source9 0.01
xunit9 gate9 drain9 source9 switch_unit
rg10 gate9 gate10 5
cg10 gate10 vss 1f
rd10 drain9 drain10 0.01
rs10 source9 source10 0.01
xunit10 gate10 drain10 source10 switch_unit
rg11 gate10 gate11 5
cg11 gate11 vss 1f
rd11 drain10 drain11 0.01
rs11 source10 source11 0.01
xunit11 gate11 drain11 source11 switch_unit
rg12 gate11 gate12 5
cg12 gate12 vss 1f
rd12 drain11 drain12 0.01
rs12 source11 source12 0.01
xunit12 gate12 drain12 source12 switch_unit
rg13 gate12 gate13 5
cg13 gate13 vss 1f
rd13 drain12 drain13 0.01
rs13 source12 source13 0.01
xunit13 gate13 drain13 source13 switch_unit
rg14 gate13 gate14 5
cg14 gate14 vss 1f
rd14 drain13 drain14 0.01
rs14 source13 source14 0.01
xunit14 gate14 drain14 source14 switch_unit
rg15 gate14 gate15 5
cg15 gate15 vss 1f
rd15 drain14 drain15 0.01
rs15 source14 source15 0.01
xunit15 gate15 drain15 source15 switch_unit
rg16 gate15 gate16 5
cg16 gate16 vss 1f
rd16 drain15 drain16 0.01
rs16 source15 source16 0.01
xunit16 gate16 drain16 source16 switch_unit
rg17 gate16 gate17 5
cg17 gate17 vss 1f
rd17 drain16 drain17 0.01
rs17 source16 source17 0.01
xunit17 gate17 drain17 source17 switch_unit
rg18 gate17 gate18 5
cg18 gate18 vss 1f
rd18 drain17 drain18 0.01
rs18 source17 source18 0.01
xunit18 gate18 drain18 source18 switch_unit
rg19 gate18 gate19 5
cg19 gate19 vss 1f
rd19 drain18 drain19 0.01
rs19 source18 source19 0.01
xunit19 gate19 drain19 source19 switch_unit
.ends switch_array
