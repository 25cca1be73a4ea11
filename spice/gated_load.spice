* Gated domain that the censlew footer switch wakes

.subckt gated_load vdd vgnd vss a7 a6 a5 a4 a3 a2 a1 a0 b7 b6 b5 b4 b3 b2 b1 b0 cin s7 s6 s5 s4 s3 s2 s1 s0 cout

* 8-bit ripple-carry adder
* One fa_1 per bit, bit 0 first. The n-wells sit on vdd and the p-substrate on the
* always-on vss, so VNB is vss while the cells' sources return to vgnd.
xadd0 a0 b0 cin vgnd vss vdd vdd carry1 s0 sky130_fd_sc_hd__fa_1
xadd1 a1 b1 carry1 vgnd vss vdd vdd carry2 s1 sky130_fd_sc_hd__fa_1
xadd2 a2 b2 carry2 vgnd vss vdd vdd carry3 s2 sky130_fd_sc_hd__fa_1
xadd3 a3 b3 carry3 vgnd vss vdd vdd carry4 s3 sky130_fd_sc_hd__fa_1
xadd4 a4 b4 carry4 vgnd vss vdd vdd carry5 s4 sky130_fd_sc_hd__fa_1
xadd5 a5 b5 carry5 vgnd vss vdd vdd carry6 s5 sky130_fd_sc_hd__fa_1
xadd6 a6 b6 carry6 vgnd vss vdd vdd carry7 s6 sky130_fd_sc_hd__fa_1
xadd7 a7 b7 carry7 vgnd vss vdd vdd cout s7 sky130_fd_sc_hd__fa_1

* next-stage loads
* One inv_1 input on each sum and on cout stands in for the logic that reads the adder.
xnext0 s0 vgnd vss vdd vdd next0 sky130_fd_sc_hd__inv_1
xnext1 s1 vgnd vss vdd vdd next1 sky130_fd_sc_hd__inv_1
xnext2 s2 vgnd vss vdd vdd next2 sky130_fd_sc_hd__inv_1
xnext3 s3 vgnd vss vdd vdd next3 sky130_fd_sc_hd__inv_1
xnext4 s4 vgnd vss vdd vdd next4 sky130_fd_sc_hd__inv_1
xnext5 s5 vgnd vss vdd vdd next5 sky130_fd_sc_hd__inv_1
xnext6 s6 vgnd vss vdd vdd next6 sky130_fd_sc_hd__inv_1
xnext7 s7 vgnd vss vdd vdd next7 sky130_fd_sc_hd__inv_1
xnextc cout vgnd vss vdd vdd nextc sky130_fd_sc_hd__inv_1

* domain capacitance, 100 pF
* Each unit is 30 x 30 um, the largest MIM that the kit's generator draws, and has 1.818 pF at tt.
* We use 55 units for 100.0 pF, 28 met3-met4 units stacked under 27 met4-met5 units. The
* shared met4 plate goes to vgnd and met3 and met5 go to vdd (c0 is the top plate).
xmim3_00 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_01 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_02 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_03 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_04 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_05 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_06 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_07 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_08 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_09 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_10 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_11 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_12 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_13 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_14 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_15 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_16 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_17 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_18 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_19 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_20 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_21 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_22 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_23 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_24 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_25 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_26 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim3_27 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim4_00 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_01 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_02 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_03 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_04 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_05 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_06 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_07 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_08 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_09 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_10 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_11 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_12 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_13 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_14 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_15 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_16 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_17 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_18 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_19 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_20 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_21 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_22 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_23 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_24 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_25 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim4_26 vdd vgnd sky130_fd_pr__cap_mim_m3_2 w=30 l=30

.ends gated_load
