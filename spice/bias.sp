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
* Current-mirror OTA with the output node as its only high-impedance node, so
* the hold capacitor and the filter both compensate it. The 32x mirrors give
* the source current for the precharge.
Nht tail vbn VSS VSS nmos_lvt l=40n nfin=5 ; 5 fins: 12.5 uA tail
Nhp da vref tail VSS nmos_lvt l=20n nfin=8 ; 8 fins: weak inversion for the most gm
Nhn db VHOLD tail VSS nmos_lvt l=20n nfin=8 ; 8 fins: matches the other input
Nhda da da VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: mirror input of the pull-up
Nhup VHOLD da VDD VDD pmos_lvt l=20n nfin=64 ; 64 fins: 32x, up to 400 uA into the filter
Nhdb db db VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: mirror input of the pull-down path
Nhcp dc db VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: 1x copy into the NMOS diode
Nhdc dc dc VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: mirror input of the pull-down
Nhdn VHOLD dc VSS VSS nmos_lvt l=20n nfin=59 ; 59 fins: its higher Vds makes up the 32x pull-up
Chold VHOLD VSS {5p*cscale}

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
Cw13 da VSS {cwire}
Cw14 db VSS {cwire}
Cw15 dc VSS {cwire}
Cw16 VHOLD VSS {cwire}

.ends bias
