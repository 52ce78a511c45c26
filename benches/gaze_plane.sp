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
* One sweep of t walks the grid of x and y (-0.4 to +0.4 in steps of 0.1) row by row and
* turns back at each row end, so every point starts from its neighbour. A nested dc sweep
* starts each row cold and took twice as long.
vt t 0 0
brow row 0 v={floor(v(t)/9 + 0.01)}
bx x 0 v={(0.1*(v(t) - 9*v(row)) - 0.4)*cos(pi*v(row))}
by y 0 v={0.1*v(row) - 0.4}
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
dc vt 0 80 1
wrdata gaze_plane.dat v(x) v(y) v(out)

* Y PHASE
alter vaxis = $&axis_high
dc vt 0 80 1
wrdata gaze_plane_y.dat v(x) v(y) v(out)
.endc
.end
