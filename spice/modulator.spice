* censlew modulator: sensors, nonoverlap, driver and phase-2 pull-up

.subckt modulator vdd vdd_pu vss vgnd sleep_global code3 code2 code1 code0 phase3 sl

* sequencing
xnonoverlap sleep_global p1t_b p3t_b p1_g p3_g p3b_g p2en_g dis_on en1 en3 bias_on phase3 vdd vss p1_done p3_det
+ nonoverlap

* sensors
xp1sense sl en1 p1t_b vdd vss p1sense
xp3sense sl vgnd en3 p3t_b vdd vss p3sense

* pull-ups and discharge
xdriver p1_g p3_g p3b_g dis_on sl vdd vdd_pu vss driver
xp2pull p2en_g bias_on en1 code3 code2 code1 code0 sl vdd vdd_pu vss p2pull
.ends modulator
