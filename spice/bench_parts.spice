* Bench-only parts around the censlew gated load

* vgnd_return: pulls vgnd back up to vdd through 1 kohm while sleep_global is low
.subckt vgnd_return vdd vgnd sleep_global vss
* A kit buffer drives the 100 um gate, so the return switch does not slow the
* sleep_global edge that the IP and the trim logic see.
xgate_drive sleep_global vss vss vdd vdd gate sky130_fd_sc_hd__buf_4
* The 100 um switch measures 38.7 ohm at tt and 43.4 ohm at ss -40 C, with vdd at 1.62 V and
* vgnd at 0 V, which keeps it under 5% of the 1 kohm.
xswitch tap gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
* 48.2 ohm/sq poly, l = 19.6 um for 1000.8 ohm at tt
xreturn tap vgnd sky130_fd_pr__res_generic_po w=1 l=19.6
.ends vgnd_return

* adder_drive: always-on buffers that set the adder inputs from three control nets
* With va, vb and vc read as 0 or 1, A = 0x25 + 0x80 va + 0x5A vb, B = 0x5A + 0x25 vb
* and cin = vc. The benches use two patterns.
*   pattern  va  vb  vc  A     B     cin  sum (cout s7..s0)
*   1        1   0   1   0xA5  0x5A  1    0x100 (256)
*   2        0   1   1   0x7F  0x7F  1    0x0FF (255)
* Pattern 1 ripples the carry from cin to cout, and every sum bit toggles between the two.
.subckt adder_drive vdd vss va vb vc a7 a6 a5 a4 a3 a2 a1 a0 b7 b6 b5 b4 b3 b2 b1 b0 cin

* A
xa7 va vss vss vdd vdd a7 sky130_fd_sc_hd__buf_1
xa6 vb vss vss vdd vdd a6 sky130_fd_sc_hd__buf_1
xa5 vdd vss vss vdd vdd a5 sky130_fd_sc_hd__buf_1
xa4 vb vss vss vdd vdd a4 sky130_fd_sc_hd__buf_1
xa3 vb vss vss vdd vdd a3 sky130_fd_sc_hd__buf_1
xa2 vdd vss vss vdd vdd a2 sky130_fd_sc_hd__buf_1
xa1 vb vss vss vdd vdd a1 sky130_fd_sc_hd__buf_1
xa0 vdd vss vss vdd vdd a0 sky130_fd_sc_hd__buf_1

* B
xb7 vss vss vss vdd vdd b7 sky130_fd_sc_hd__buf_1
xb6 vdd vss vss vdd vdd b6 sky130_fd_sc_hd__buf_1
xb5 vb vss vss vdd vdd b5 sky130_fd_sc_hd__buf_1
xb4 vdd vss vss vdd vdd b4 sky130_fd_sc_hd__buf_1
xb3 vdd vss vss vdd vdd b3 sky130_fd_sc_hd__buf_1
xb2 vb vss vss vdd vdd b2 sky130_fd_sc_hd__buf_1
xb1 vdd vss vss vdd vdd b1 sky130_fd_sc_hd__buf_1
xb0 vb vss vss vdd vdd b0 sky130_fd_sc_hd__buf_1

* carry in
xcin vc vss vss vdd vdd cin sky130_fd_sc_hd__buf_1
.ends adder_drive

* gated_domain: the adder domain with its input drivers and the return to vdd
.subckt gated_domain vdd vss vgnd sleep_global va vb vc
xload vdd vgnd vss a7 a6 a5 a4 a3 a2 a1 a0 b7 b6 b5 b4 b3 b2 b1 b0 cin
+ s7 s6 s5 s4 s3 s2 s1 s0 cout gated_load
xdrive vdd vss va vb vc a7 a6 a5 a4 a3 a2 a1 a0 b7 b6 b5 b4 b3 b2 b1 b0 cin adder_drive
* The return stands in for leakage between wake-ups and is not on the chip, so
* its gate driver returns to the board (node 0) and not through the IP's ground.
xreturn vdd vgnd sleep_global 0 vgnd_return
.ends gated_domain

* sleep_drive: bench sleep_global through a kit buffer, for real edges
.subckt sleep_drive source sleep_global vdd vss
rsource source buffer_in 50
xbuffer buffer_in vss vss vdd vdd sleep_global sky130_fd_sc_hd__buf_2
.ends sleep_drive

* code_tie: a static trim code from four bench levels through kit buffers
.subckt code_tie level3 level2 level1 level0 code3 code2 code1 code0 vdd vss
xbuf3 level3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xbuf2 level2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xbuf1 level1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xbuf0 level0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
.ends code_tie
