hc_th22_semistatic_x4 DC write margin
* Q is held at its stored level by a source in each write, so the keeper stays fully on and
* the bench measures the fight against it rather than the flip. The inner node is reached as
* qn, its name in the schematic, which signoff keeps on the extracted net.
.param vdd=3.3
vsupply vdd 0 {vdd}

* output inverter transfer, inner node swept, A = 1 and B = 0 hold
xtransfer vdd 0 qtransfer vdd 0 hc_th22_semistatic_x4
vinner xtransfer.qn 0 0

* reset write: Q held high, RESET (A = B = 0) against the keeper NMOS stack
xreset 0 0 qreset vdd 0 hc_th22_semistatic_x4
vqreset qreset 0 {vdd}

* set write: Q held low, SET (A = B = 1) against the keeper PMOS stack
xset vdd vdd qset vdd 0 hc_th22_semistatic_x4
vqset qset 0 0

.dc vinner 0 {vdd} 5m
.meas dc vm find v(xtransfer.qn) when v(qtransfer)=v(xtransfer.qn)
.meas dc reset_inner find v(xreset.qn) at=0
.meas dc set_inner find v(xset.qn) at=0
.meas dc reset_margin param='reset_inner - vm'
.meas dc set_margin param='vm - set_inner'
.meas dc write_margin param='min(reset_margin, set_margin)'
.end
