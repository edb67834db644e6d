* bias_probe.sp        BIAS bench figures measured another way
*==============================================================================

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* tests/test_bias_bench.py joins this block to the circuit of bench/bias.sp
* and to a copy of the cell with a zero-volt ammeter from the source of BN4
* into NBIAS2 (VBN4) and from PBIAS2 into the source of BP4 (VBP4).
.control

* enabled operating point
op
let ibn4_ua        = i(v.xdut.vbn4)*1e6
let ibp4_ua        = i(v.xdut.vbp4)*1e6
let pbias1_probe_v = v(pbias1)
let nstr_probe_v   = v(xdut.nstr)
let unit_n_ua      = -i(vtn)*1e6
let unit_p_ua      = i(vtp)*1e6
let cntr_probe_v   = v(cntr)
print ibn4_ua ibp4_ua pbias1_probe_v nstr_probe_v
print unit_n_ua unit_p_ua cntr_probe_v

* CNTR over a sweep of the load current, four PMOS units at the last step
let step = unit_p_ua*1e-6
set step = "$&step"
let top = 4*unit_p_ua*1e-6
set top = "$&top"
dc iload 0 $top $step
let cntr_sweep_mv = (v(cntr)[4] - v(cntr)[0])*1e3
let cntr_half_mv  = (v(cntr)[2] - v(cntr)[0])*1e3
print cntr_sweep_mv cntr_half_mv

* recovery after enable
tran 0.2n 400n
set wr_singlescale
set wr_vecnames
wrdata bias_probe.dat v(bias_en_n) i(vtn) i(vtp) v(cntr)

.endc
.end
