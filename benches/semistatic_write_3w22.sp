hc_th34w22_semistatic_x1 DC write margin
* Q is held at its stored level by a source in each write, so the keeper stays fully on and
* the bench measures the fight against it rather than the flip. Each of the five products of
* the set function is written on its own instance, and the product that leaves qn highest sets
* the set margin. Ports are A B C D Q VDD VSS, with A and B of weight 2.
.param vdd=3.3
vsupply vdd 0 {vdd}

* output inverter transfer, inner node swept, A = 1 alone holds
xtransfer vdd 0 0 0 qtransfer vdd 0 hc_th34w22_semistatic_x1
vinner xtransfer.qn 0 0

* reset write: Q held high, RESET (every input 0) against the keeper NMOS stack
xreset 0 0 0 0 qreset vdd 0 hc_th34w22_semistatic_x1
vqreset qreset 0 {vdd}

* set writes: Q held low, one set product against the keeper PMOS stack each
xsetab vdd vdd 0 0 qsetab vdd 0 hc_th34w22_semistatic_x1
vqsetab qsetab 0 0
xsetac vdd 0 vdd 0 qsetac vdd 0 hc_th34w22_semistatic_x1
vqsetac qsetac 0 0
xsetad vdd 0 0 vdd qsetad vdd 0 hc_th34w22_semistatic_x1
vqsetad qsetad 0 0
xsetbc 0 vdd vdd 0 qsetbc vdd 0 hc_th34w22_semistatic_x1
vqsetbc qsetbc 0 0
xsetbd 0 vdd 0 vdd qsetbd vdd 0 hc_th34w22_semistatic_x1
vqsetbd qsetbd 0 0

.dc vinner 0 {vdd} 5m
.meas dc vm find v(xtransfer.qn) when v(qtransfer)=v(xtransfer.qn)
.meas dc reset_inner find v(xreset.qn) at=0
.meas dc set_inner_ab find v(xsetab.qn) at=0
.meas dc set_inner_ac find v(xsetac.qn) at=0
.meas dc set_inner_ad find v(xsetad.qn) at=0
.meas dc set_inner_bc find v(xsetbc.qn) at=0
.meas dc set_inner_bd find v(xsetbd.qn) at=0
.meas dc reset_margin param='reset_inner - vm'
.meas dc set_margin_ab param='vm - set_inner_ab'
.meas dc set_margin_ac param='vm - set_inner_ac'
.meas dc set_margin_ad param='vm - set_inner_ad'
.meas dc set_margin_bc param='vm - set_inner_bc'
.meas dc set_margin_bd param='vm - set_inner_bd'
.meas dc set_margin param='min(min(min(set_margin_ab, set_margin_ac), min(set_margin_ad, set_margin_bc)), set_margin_bd)'
.meas dc write_margin param='min(reset_margin, set_margin)'
.end
