.subckt pump VDD VSS EN IPUMP UP UPB DN DNB VCTRL

* ENABLE
Npen enb EN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: drives two clamp gates
Nnen enb EN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above

* BIAS INPUT
* The pin diode stays on, so disabling the pump never disturbs the bias cell.
* The mirror line is cut and grounded instead.
Ndio IPUMP IPUMP VSS VSS nmos_lvt l=40n nfin=4 ; 4 fins: unit device, 10 uA from the bias cell
Npass vbn EN IPUMP VSS nmos_lvt l=20n nfin=1 ; 1 fin: carries no DC current
Ncn vbn enb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: holds every NMOS mirror off
Cbn vbn VSS {0.5p*cscale}

* CURRENT SOURCES AND STEERING SWITCHES
* The DN switches also act as cascodes, since their gates sit at VDD.
Nsn sn vbn VSS VSS nmos_lvt l=40n nfin=16 ; 16 fins: 4x the pin diode, 40 uA
Ndn VCTRL DN sn VSS nmos_lvt l=20n nfin=8 ; 8 fins: 5 uA a fin at about 0.3 V Vgs
Ndnb vx DNB sn VSS nmos_lvt l=20n nfin=8 ; 8 fins: matches the DN switch
Nsp sp vbp VDD VDD pmos_lvt l=40n nfin=32 ; 32 fins: 40 uA within 0.1 V of Vsd at VCTRL 0.5 V and 0.665 V
Nup VCTRL UPB sp VDD pmos_lvt l=20n nfin=16 ; 16 fins: about 20 mV drop at 40 uA, headroom is short on this side
Nupb vx UP sp VDD pmos_lvt l=20n nfin=16 ; 16 fins: matches the UP switch

* REPLICA
* A quarter-size copy of both sources and their closed switches meets at vr.
* The amplifier sets vbp so that vr equals VCTRL, which makes the PMOS
* current equal the NMOS current at the present VCTRL.
Nrn srn vbn VSS VSS nmos_lvt l=40n nfin=4 ; 4 fins: quarter of the NMOS source
Nrnsw vr VDD srn VSS nmos_lvt l=20n nfin=2 ; 2 fins: quarter of a DN switch, always closed
Nrp srp vbp VDD VDD pmos_lvt l=40n nfin=8 ; 8 fins: quarter of the PMOS source
Nrpsw vr VSS srp VDD pmos_lvt l=20n nfin=4 ; 4 fins: quarter of an UP switch, always closed

* REPLICA AMPLIFIER
* vbp rises when vr is above VCTRL. The capacitor at vbp is the dominant pole
* and also holds vbp against the kicks of the UP switches.
Nat at vbn VSS VSS nmos_lvt l=40n nfin=4 ; 4 fins: 10 uA tail
Nai ad vr at VSS nmos_lvt l=20n nfin=4 ; 4 fins: input pair at 5 uA
Nao vbp VCTRL at VSS nmos_lvt l=20n nfin=4 ; 4 fins: as above
Nal ad ad VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: load diode
Nam vbp ad VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: load mirror
Cbp vbp VDD {1p*cscale} ; a larger one slows the enable, 5 pF took 190 ns
Ncp vbp EN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: holds the PMOS sources off

* UNITY-GAIN BUFFER
* Holds the idle branch vx at VCTRL, so the sources see the same drain voltage
* on either side of a switch and no charge is shared at each edge.
Nbt bt vbn VSS VSS nmos_lvt l=40n nfin=24 ; 24 fins: 60 uA tail, more than a whole source current
Nbi bd VCTRL bt VSS nmos_lvt l=20n nfin=12 ; 12 fins: input pair at 30 uA
Nbo vx vx bt VSS nmos_lvt l=20n nfin=12 ; 12 fins: as above, follower feedback
Nbl bd bd VDD VDD pmos_lvt l=20n nfin=12 ; 12 fins: load diode
Nbm vx bd VDD VDD pmos_lvt l=20n nfin=12 ; 12 fins: load mirror
Cx vx VSS {1p*cscale}

Cw1 enb VSS {cwire}
Cw2 vbn VSS {cwire}
Cw3 sn VSS {cwire}
Cw4 sp VSS {cwire}
Cw5 vx VSS {cwire}
Cw6 srn VSS {cwire}
Cw7 srp VSS {cwire}
Cw8 vr VSS {cwire}
Cw9 at VSS {cwire}
Cw10 ad VSS {cwire}
Cw11 vbp VSS {cwire}
Cw12 bt VSS {cwire}
Cw13 bd VSS {cwire}
Cw14 VCTRL VSS {cwire}

.ends pump
