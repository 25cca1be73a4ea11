# Writes flow_route_drc.rpt from one router pass over the flow's global route.
# Run from the project's root after make flow: openroad -exit -no_init tests/cases/flow_route_drc.tcl
read_db build/flow/results/sky130hd/trim_sar/base/5_1_grt.odb
detailed_route -output_drc tests/cases/flow_route_drc.rpt -droute_end_iter 1 -verbose 0
