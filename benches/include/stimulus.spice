* PHOTODIODE
* The current comes from vpd, a source of its own, so it never shows in the analog supply.
* level is the photocurrent in uA, as a voltage.
.subckt photodiode pin vpd level
bpd vpd pin i={v(level)*1e-6}
cpd pin vpd 100p
rpd pin vpd 200meg
.ends photodiode

* DIGITAL INPUT
* 1 kohm source into a kit inverter, and a second one to restore the sense.
.subckt logic_input source vdd vss out out_b
rsource source a 1k
xinv1 a vss vss vdd vdd out_b sky130_fd_sc_hd__inv_1
xinv2 out_b vss vss vdd vdd out sky130_fd_sc_hd__inv_2
.ends logic_input

* REFERENCE
.subckt reference ref vss
vref source vss 0.9
rref source ref 1k
.ends reference
