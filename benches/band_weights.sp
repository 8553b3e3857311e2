GAZFA ring band weights

* The rings run from a fixed VREG at the nominal VHOLD and drive no buffers, because only the
* steps between codes are judged. The weights lie within 2 points of those of the ring bench's
* band curves, which have the regulator and the loaded buffers.

.param vreg=0.425

* SUPPLIES
Vreg vreg 0 {vreg}
Vhigh high 0 {vdd}

* RINGS, ONE CODE EACH
X0 vreg 0 0 0 0 0 p0_0 p0_1 p0_2 p0_3 p0_4 p0_5 p0_6 p0_7 ring
X1 vreg 0 high 0 0 0 p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7 ring
X2 vreg 0 0 high 0 0 p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 ring
X4 vreg 0 0 0 high 0 p4_0 p4_1 p4_2 p4_3 p4_4 p4_5 p4_6 p4_7 ring
X8 vreg 0 0 0 0 high p8_0 p8_1 p8_2 p8_3 p8_4 p8_5 p8_6 p8_7 ring

* START
.ic v(p0_0)=0 v(p0_4)={vreg} v(p1_0)=0 v(p1_4)={vreg} v(p2_0)=0 v(p2_4)={vreg}
+ v(p4_0)=0 v(p4_4)={vreg} v(p8_0)=0 v(p8_4)={vreg}

.options method=trap reltol=1e-4
.tran 4p 5n 0 4p

* PERIODS
* Four periods from the fourth rising edge of P0, where the kicked start has settled.
.meas tran t0 trig v(p0_0) val={vreg/2} rise=4 targ v(p0_0) val={vreg/2} rise=8
.meas tran t1 trig v(p1_0) val={vreg/2} rise=4 targ v(p1_0) val={vreg/2} rise=8
.meas tran t2 trig v(p2_0) val={vreg/2} rise=4 targ v(p2_0) val={vreg/2} rise=8
.meas tran t4 trig v(p4_0) val={vreg/2} rise=4 targ v(p4_0) val={vreg/2} rise=8
.meas tran t8 trig v(p8_0) val={vreg/2} rise=4 targ v(p8_0) val={vreg/2} rise=8

* WEIGHTS
* Each bit's period step against its binary share of the bit-0 step.
.meas tran lsb_ps param='(t1 - t0) / 4 * 1e12'
.meas tran weight1 param='(t2 - t0) / (t1 - t0)'
.meas tran weight2 param='(t4 - t0) / (t1 - t0)'
.meas tran weight3 param='(t8 - t0) / (t1 - t0)'
.meas tran weight_error_pct param='100 * max(max(abs(weight1 / 2 - 1), abs(weight2 / 4 - 1)), abs(weight3 / 8 - 1))'

.control
set num_threads=1
.endc

.end
