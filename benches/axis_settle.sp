Demtra axis change from the x to the y phase, settling to 0.1% FS of the final y output
.include ../cells/demtra_core.spice
.include include/stimulus.spice
.param t_edge=2u

* SUPPLIES AND CONTROLS
* Powered and awake from the operating point, in the x phase until axis rises at t_edge.
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
von on_source 0 {vdd}
vwake wake_source 0 0
xon on_source avdd 0 power_on power_on_b logic_input
xwake wake_source avdd 0 wake wake_b logic_input
vaxis axis_source 0 pwl(0 0 {t_edge} 0 {t_edge + 10n} {vdd})
xaxis axis_source avdd 0 axis axis_b logic_input
xref ref 0 reference

* INPUT LEVELS IN UA
vlow low 0 2
vhigh high 0 20

* CASE DOWN: 2, 20, 20, 2 UA, X = 0 TO Y = -0.82
xpd1a a1 vpd low photodiode
xpd2a a2 vpd high photodiode
xpd3a a3 vpd high photodiode
xpd4a a4 vpd low photodiode
xduta avdd 0 power_on power_on_b wake wake_b axis axis_b a1 a2 a3 a4 ref out_down demtra_core
cloada out_down 0 2p

* CASE UP: 20, 2, 2, 20 UA, X = 0 TO Y = +0.82
xpd1b b1 vpd high photodiode
xpd2b b2 vpd low photodiode
xpd3b b3 vpd low photodiode
xpd4b b4 vpd high photodiode
xdutb avdd 0 power_on power_on_b wake wake_b axis axis_b b1 b2 b3 b4 ref out_up demtra_core
cloadb out_up 0 2p

* CASE DIAGONAL: 2, 20, 2, 2 UA, X = +0.69 TO Y = -0.69
xpd1c c1 vpd low photodiode
xpd2c c2 vpd high photodiode
xpd3c c3 vpd low photodiode
xpd4c c4 vpd low photodiode
xdutc avdd 0 power_on power_on_b wake wake_b axis axis_b c1 c2 c3 c4 ref out_diagonal demtra_core
cloadc out_diagonal 0 2p

* CASE FAR: 2, 2, 2, 20 UA, X = -0.69 TO Y = +0.69, THE LARGEST STEP THE INPUTS ALLOW
xpd1d d1 vpd low photodiode
xpd2d d2 vpd low photodiode
xpd3d d3 vpd low photodiode
xpd4d d4 vpd high photodiode
xdutd avdd 0 power_on power_on_b wake wake_b axis axis_b d1 d2 d3 d4 ref out_far demtra_core
cloadd out_far 0 2p

.control
set num_threads=1
save out_down out_up out_diagonal out_far axis

* The slowest case settles about 9 us after the edge (ss_cold), and every tail is within
* 0.05 mV of its end from 30 us on, so the record ends 40 us after the edge.
tran 10n 43u 0 50n
wrdata axis_settle.dat out_down out_up out_diagonal out_far axis
.endc
.end
