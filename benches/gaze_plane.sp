Demtra output over the gaze plane at a 42 uA sum, in the x and the y phase
.include ../cells/demtra_core.spice
.include include/stimulus.spice
.param sum_ua=42

* SUPPLIES AND CONTROLS
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
von on_source 0 {vdd}
vwake wake_source 0 0
xon on_source avdd 0 power_on power_on_b logic_input
xwake wake_source avdd 0 wake wake_b logic_input
vaxis axis_source 0 0
xaxis axis_source avdd 0 axis axis_b logic_input
xref ref 0 reference

* INPUTS
* I1 = S(1 + x + y)/4, I2 = S(1 + x - y)/4, I3 = S(1 - x - y)/4 and I4 = S(1 - x + y)/4.
* One sweep of t walks the 41 points of the diamond abs(x) + abs(y) <= 0.8 in steps of 0.2,
* row by row in y and turning back at each row end, so every point starts from a neighbour
* and each axis reaches +-0.8 with no input under 2.1 uA. A nested dc sweep starts each row
* cold and took twice as long.
vt t 0 0
bx x 0 v=pwl(v(t), 0,0, 1,0.2, 2,0, 3,-0.2, 4,-0.4, 5,-0.2, 6,0, 7,0.2, 8,0.4, 9,0.6, 10,0.4,
+ 11,0.2, 12,0, 13,-0.2, 14,-0.4, 15,-0.6, 16,-0.8, 17,-0.6, 18,-0.4, 19,-0.2, 20,0, 21,0.2,
+ 22,0.4, 23,0.6, 24,0.8, 25,0.6, 26,0.4, 27,0.2, 28,0, 29,-0.2, 30,-0.4, 31,-0.6, 32,-0.4,
+ 33,-0.2, 34,0, 35,0.2, 36,0.4, 37,0.2, 38,0, 39,-0.2, 40,0)
by y 0 v=pwl(v(t), 0,-0.8, 1,-0.6, 3,-0.6, 4,-0.4, 8,-0.4, 9,-0.2, 15,-0.2, 16,0, 24,0,
+ 25,0.2, 31,0.2, 32,0.4, 36,0.4, 37,0.6, 39,0.6, 40,0.8)
blevel1 level1 0 v={sum_ua*(1 + v(x) + v(y))/4}
blevel2 level2 0 v={sum_ua*(1 + v(x) - v(y))/4}
blevel3 level3 0 v={sum_ua*(1 - v(x) - v(y))/4}
blevel4 level4 0 v={sum_ua*(1 - v(x) + v(y))/4}
xpd1 in1 vpd level1 photodiode
xpd2 in2 vpd level2 photodiode
xpd3 in3 vpd level3 photodiode
xpd4 in4 vpd level4 photodiode

xdut avdd 0 power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out demtra_core
cload out 0 2p

.option reltol=1e-5
.csparam axis_high={vdd}

.control
set num_threads=1
dc vt 0 40 1
wrdata gaze_plane.dat v(x) v(y) v(out)

* Y PHASE
alter vaxis = $&axis_high
dc vt 0 40 1
wrdata gaze_plane_y.dat v(x) v(y) v(out)
.endc
.end
