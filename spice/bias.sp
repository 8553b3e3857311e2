.subckt bias VDD VSS EN IPUMP IREG IBUF VHOLD

* ENABLE
Npen enb EN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: drives one clamp gate
Nnen enb EN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above

* REFERENCE CORE
* Beta multiplier, 10 uA a branch. Both NMOS run near weak inversion, so the
* current rises with temperature much as kT/(q R) does. That offsets the
* resistor spread at the slow and fast corners, but not at the crossings.
Npd vbp vbp VDD VDD pmos_lvt l=40n nfin=8 ; 8 fins: 1.25 uA a fin keeps Vsg near 0.3 V
Npm vbn vbp VDD VDD pmos_lvt l=40n nfin=8 ; 8 fins: matches the diode
Nn1 vbn vbn VSS VSS nmos_lvt l=40n nfin=4 ; 4 fins: unit device, 2.5 uA a fin
Nn4 vbp vbn src VSS nmos_lvt l=40n nfin=16 ; 16 fins: K = 4 against the unit device
Rs src VSS {6.4k*rscale}

* START-UP
* With no current vbn sits at VSS, the weak pull-up lifts kick and the kick
* device pulls vbp down. Once vbn rises the pull-down wins and kick falls.
Nsup kick vbn VDD VDD pmos_lvt l=80n nfin=1 ; 1 fin, long: about 1 uA once vbn is up
Nsdn kick vbn VSS VSS nmos_lvt l=20n nfin=4 ; 4 fins: sinks several times the pull-up at vbn
Nskk vbp kick sks VSS nmos_lvt l=20n nfin=1 ; 1 fin: a few uA are enough to start the loop
Nsen sks EN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: no kick while disabled

* DISABLE CLAMPS
Ncp vbp EN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: holds every PMOS mirror off
Ncn vbn enb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: holds every NMOS mirror off

* CURRENT OUTPUTS
Nopump IPUMP vbp VDD VDD pmos_lvt l=40n nfin=8 ; 8 fins: 10 uA, copy of the diode
Noreg IREG vbp VDD VDD pmos_lvt l=40n nfin=8 ; 8 fins: 10 uA, copy of the diode
Nobuf IBUF vbp VDD VDD pmos_lvt l=40n nfin=32 ; 32 fins: 40 uA for eight buffers

* HOLD REFERENCE
* A supply divider rather than a Vgs-based level: 0.425 V at 0.70 V, and it
* moves only with the supply (+-21 mV), never with process or temperature.
Rtop VDD vref {110k*rscale}
Rbot vref vrg {169k*rscale}
Nrg vrg EN VSS VSS nmos_lvt l=20n nfin=4 ; 4 fins: under 1 kohm, 1 mV of divider error

* HOLD BUFFER
* Two stages with a class-AB output, compensated at VHOLD. Each input device
* is split in two, so o1 and o2 both swing with the input difference. o1 drives
* the pull-up directly, o2 a 1-fin PMOS whose current is mirrored 32x into the
* pull-down. Far from VHOLD the pull-up gives over 1 mA and the pull-down about
* 0.4 mA, while at rest the output branch draws about 27 uA.
Nht tail vbn VSS VSS nmos_lvt l=40n nfin=4 ; 4 fins: 10 uA tail
Nhp1 o1 vref tail VSS nmos_lvt l=40n nfin=4 ; 4 fins: weak inversion for the most gm
Nhp2 dp vref tail VSS nmos_lvt l=40n nfin=4 ; 4 fins: as above
Nhn1 dm VHOLD tail VSS nmos_lvt l=40n nfin=4 ; 4 fins: as above
Nhn2 o2 VHOLD tail VSS nmos_lvt l=40n nfin=4 ; 4 fins: as above
Nhdm dm dm VDD VDD pmos_lvt l=20n nfin=12 ; 12 fins: the pull-up's idle current density, so o1 rests where dm does
Nhmo o1 dm VDD VDD pmos_lvt l=20n nfin=12 ; 12 fins: mirror output
Nhdp dp dp VDD VDD pmos_lvt l=20n nfin=12 ; 12 fins: as dm
Nhmp o2 dp VDD VDD pmos_lvt l=20n nfin=12 ; 12 fins: mirror output
Nhc1 o1 EN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: holds the pull-up off while disabled
Nhc2 o2 EN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: holds the pull-down off while disabled

* OUTPUT STAGE
Nhup VHOLD o1 VDD VDD pmos_lvt l=20n nfin=128 ; 128 fins: over 1 mA at 0.5 V of Vsg when cold
Nhsk VHOLD vbn VSS VSS nmos_lvt l=40n nfin=8 ; 8 fins: 20 uA, most of the idle current
Nhpd sd o2 VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: 0.2 uA at rest, over 10 uA with o2 low
Nhnd sd sd VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: mirror input of the pull-down
Nhdn VHOLD sd VSS VSS nmos_lvt l=20n nfin=32 ; 32 fins: 32x, 7 uA at rest
Chold VHOLD hc {30p*cscale} ; with the hold switches open this is the whole load, 20 pF peaked 1.3x
Rc hc VSS {30*rscale} ; zero that matches the switch and C1 seen during the precharge

Cw1 enb VSS {cwire}
Cw2 vbp VSS {cwire}
Cw3 vbn VSS {cwire}
Cw4 src VSS {cwire}
Cw5 kick VSS {cwire}
Cw6 sks VSS {cwire}
Cw7 IPUMP VSS {cwire}
Cw8 IREG VSS {cwire}
Cw9 IBUF VSS {cwire}
Cw10 vref VSS {cwire}
Cw11 vrg VSS {cwire}
Cw12 tail VSS {cwire}
Cw13 o1 VSS {cwire}
Cw14 dm VSS {cwire}
Cw15 o2 VSS {cwire}
Cw16 dp VSS {cwire}
Cw17 sd VSS {cwire}
Cw18 hc VSS {cwire}
Cw19 VHOLD VSS {cwire}

.ends bias
