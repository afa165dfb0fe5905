hc_tiehi and hc_tielo DC output levels
* Each tie carries a load current toward the other rail, far above the leakage of the gate
* inputs that it drives, so the level shows the output device held on by its diode-connected
* device. The band is a tenth of the corner's supply around the rail.
.param vdd=3.3
.param iload=10u
vsupply vdd 0 {vdd}

xhigh yhigh vdd 0 hc_tiehi
iloadhigh yhigh 0 {iload}

xlow ylow vdd 0 hc_tielo
iloadlow vdd ylow {iload}

* one operating point, as a sweep of an idle source so that .meas can read it
vidle idle 0 0
.dc vidle 0 1 1
.meas dc high_level find v(yhigh) at=0
.meas dc low_level find v(ylow) at=0
.meas dc high_drop param='vdd - high_level'
.meas dc low_rise param='low_level'
.meas dc level_margin param='0.1 * vdd - max(high_drop, low_rise)'
.end
