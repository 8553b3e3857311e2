.subckt buffer VDD VSS INP INN IBUF OUT

* BIAS
* The tail current sets how fast the amplifier node slews into the output inverter,
* so a tail or load mirror off by a few percent moves this phase's edge by picoseconds.
* Every mirror is long and wide for matching, never for speed.
Ndi IBUF IBUF VSS VSS nmos_lvt l=160n nfin=4 ; 4 fins, long: 5 uA share of the IBUF net, same L as the mirror
Nmr pb IBUF VSS VSS nmos_lvt l=160n nfin=16 ; 16 fins, long: 20 uA into the PMOS diode, 2.7 mV sigma
Npb pb pb VDD VDD pmos_lvt l=160n nfin=16 ; 16 fins, long: reference of the tail
Ntl tail pb VDD VDD pmos_lvt l=160n nfin=64 ; 64 fins, long: 80 uA tail, 1.3 mV sigma

* INPUT STAGE
* A PMOS pair takes the ring's 0 V to VREG swing with its sources near VDD, so
* it stays in saturation at the crossing for every window voltage and corner.
* INN sits on the diode side, so the amplifier output falls as INP rises and
* the one inverter after it gives OUT in phase with INP.
Nin dn INN tail VDD pmos_lvt l=20n nfin=32 ; 32 fins: 5 mV offset sigma, fully steers the tail
Nip amp INP tail VDD pmos_lvt l=20n nfin=32 ; 32 fins: matches INN
Nld dn dn VSS VSS nmos_lvt l=160n nfin=16 ; 16 fins, long: diode load of the INN side, 2.7 mV sigma
Nlo amp dn VSS VSS nmos_lvt l=160n nfin=16 ; 16 fins, long: mirror load, single-ended output

* OUTPUT INVERTER
* One stage only. A second inverter on the amplifier node left a node so light
* that ngspice gave up on the time step, and one stage already gives full swing.
Npo OUT amp VDD VDD pmos_lvt l=20n nfin=8 ; 8 fins: drives a mux input and an isolating inverter
Nno OUT amp VSS VSS nmos_lvt l=20n nfin=8 ; 8 fins: as above

* WIRE LOADS
Cw1 IBUF VSS {cwire}
Cw2 pb VSS {cwire}
Cw3 tail VSS {cwire}
Cw4 dn VSS {cwire}
Cw5 amp VSS {cwire}
Cw6 OUT VSS {cwire}
.ends buffer
