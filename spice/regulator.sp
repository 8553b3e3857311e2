.subckt regulator VDD VSS EN IREG VCTRL VREG

* ENABLE
Npe enb EN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: drives one clamp gate
Nne enb EN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Ncm IREG enb VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: shorts the mirror gate, tail off
Ncg gate EN VDD VDD pmos_lvt l=20n nfin=4 ; 4 fins: holds the pass device off

* BIAS
Ndi IREG IREG VSS VSS nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA diode, 5 uA a fin
Ntl tail IREG VSS VSS nmos_lvt l=40n nfin=144 ; 144 fins: 720 uA tail, 72x the diode, buys the pair's gm

* ERROR AMPLIFIER
* VREG noise is the amplifier's input noise, so the pair runs in weak
* inversion for the most gm per microamp. A mirror of lower gm would need more
* Vsg than 0.665 V leaves the pair, so the mirror runs in weak inversion too.
* The feedback input sits on the diode side, so the gate rises with VREG and
* the PMOS pass device closes a negative loop.
Nfb da VREG tail VSS nmos_lvt l=80n nfin=1536 ; 1536 fins, 4x length: 0.23 uA a fin for gm/Id near 30, gate area for flicker
Nrf gate VCTRL tail VSS nmos_lvt l=80n nfin=1536 ; 1536 fins: matches the feedback input
Nld da da VDD VDD pmos_lvt l=80n nfin=1024 ; 1024 fins, 4x length: Vsg of 0.25 V leaves the pair 0.15 V at 0.665 V, gate area for flicker
Nlo gate da VDD VDD pmos_lvt l=80n nfin=1024 ; 1024 fins: mirror of the diode load

* PASS DEVICE
* The gate node is the dominant pole. Its capacitor goes to VDD, so a supply
* step moves the gate with the source and the ring current holds. Rz puts a
* zero near 230 MHz, under the loop's crossover at every load, because without
* a running ring the VREG pole falls to 12 to 15 MHz and would leave a second
* pole below crossover. The closed loop keeps a pole near that zero, and a load
* step settles at its rate, so Rz x Cc is kept short. With 14 pF a ring started
* from its balanced state left VREG 0.9 mV short after 6 ns.
Npass VREG gate VDD VDD pmos_lvt l=20n nfin=1024 ; 1024 fins: small gate swing for ring current steps, 0.165 V drop at 0.665 V
Cc cz VDD {7p*cscale} ; 7 pF: VREG within 0.1 mV 4 ns after that start
Rz gate cz {100*rscale} ; 100 ohm: 53 degrees or more from no load to the fastest band
Cdec VREG VSS {2p*cscale}

* MINIMUM LOAD
* A stopped ring draws almost nothing, and with no load the pass device's
* leakage would pull VREG to VDD. The sink keeps the pass device conducting,
* and its gm sets the loop's crossover with no load.
Nsink VREG IREG VSS VSS nmos_lvt l=40n nfin=40 ; 40 fins: 200 uA, crossover above 300 MHz with no load, off with the tail while disabled

* WIRE LOADS
Cw1 enb VSS {cwire}
Cw2 IREG VSS {cwire}
Cw3 tail VSS {cwire}
Cw4 da VSS {cwire}
Cw5 gate VSS {cwire}
Cw6 VREG VSS {cwire}
Cw7 cz VSS {cwire}
.ends regulator
