.subckt regulator VDD VSS EN IREG VCTRL VREG

* ENABLE
Npe enb EN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: drives one clamp gate
Nne enb EN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Ncm IREG enb VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: shorts the mirror gate, tail off
Ncg gate EN VDD VDD pmos_lvt l=20n nfin=4 ; 4 fins: holds the pass device off

* BIAS
Ndi IREG IREG VSS VSS nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA diode, 5 uA a fin
Ntl tail IREG VSS VSS nmos_lvt l=40n nfin=16 ; 16 fins: 80 uA tail, 8x the diode

* ERROR AMPLIFIER
* The feedback input sits on the diode side, so the gate rises with VREG and
* the PMOS pass device closes a negative loop.
Nfb da VREG tail VSS nmos_lvt l=20n nfin=16 ; 16 fins: weak inversion keeps the tail above 50 mV at VCTRL 0.35 V
Nrf gate VCTRL tail VSS nmos_lvt l=20n nfin=16 ; 16 fins: matches the feedback input
Nld da da VDD VDD pmos_lvt l=20n nfin=16 ; 16 fins: low Vsg leaves drain room at 0.665 V
Nlo gate da VDD VDD pmos_lvt l=20n nfin=16 ; 16 fins: mirror of the diode load

* PASS DEVICE
* The gate node is the dominant pole. Its capacitor goes to VDD, so a supply
* step moves the gate with the source and the ring current holds.
Npass VREG gate VDD VDD pmos_lvt l=20n nfin=1024 ; 1024 fins: small gate swing for ring current steps, 0.165 V drop at 0.665 V
Cc gate VDD {1p*cscale}
Cdec VREG VSS {2p*cscale}

* WIRE LOADS
Cw1 enb VSS {cwire}
Cw2 IREG VSS {cwire}
Cw3 tail VSS {cwire}
Cw4 da VSS {cwire}
Cw5 gate VSS {cwire}
Cw6 VREG VSS {cwire}
.ends regulator
