.subckt filter VSS VCTRL HOLD VHOLD

* LOOP FILTER VALUES
* Placed for 40 uA and the ring's measured 15.4 GHz/V (band 7 at typical) at
* fc = 5 MHz, x = 5.67. Recompute from the measured oscillator gain and change
* only these three lines.
.param rzero=526
.param czero=343p
.param cpole=11.0p

Rz VCTRL vc1 {rzero*rscale}
C1 vc1 VSS {czero*cscale}
C2 VCTRL VSS {cpole*cscale}

* HOLD SWITCHES
* NMOS only, since the block has no supply pin. Near the end of the
* precharge the switches see only 0.26 V of Vgs at 0.665 V, so they are wide.
Nh1 vc1 HOLD VHOLD VSS nmos_lvt l=20n nfin=1024 ; 1024 fins: about 90 ohm at 0.26 V Vgs when cold, 34 ns with C1
Nh2 VCTRL HOLD VHOLD VSS nmos_lvt l=20n nfin=16 ; 16 fins: C2 is 30 times smaller than C1, and R helps from vc1

Cw1 vc1 VSS {cwire}
Cw2 VCTRL VSS {cwire}

.ends filter
