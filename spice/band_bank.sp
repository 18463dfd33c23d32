* ------------------------------------------------------------------------------
* band_bank.sp    binary band capacitors on one ring node
* ------------------------------------------------------------------------------

.subckt band_bank node band0 band1 band2 band3 band4 band5 band6 vdd vss

* switched capacitors
* Each capacitor is trimmed up by what its open plate load takes away, so the switched weights are binary.
C0   node   plate0 {2.7324f*cap_scale}
C1   node   plate1 {5.3332f*cap_scale}
C2   node   plate2 {10.5302f*cap_scale}
C3   node   plate3 {20.9215f*cap_scale}
C4   node   plate4 {41.7028f*cap_scale}
C5   node   plate5 {83.2647f*cap_scale}
C6   node   plate6 {166.3883f*cap_scale}

* switches
Nsw0   plate0 band0 vss vss nmos_lvt l=20n nfin=5   ; 5 fins a unit, R*C near 2.6 ps as the fine switches' 2.4 ps
Nsw1   plate1 band1 vss vss nmos_lvt l=20n nfin=10  ; 2 units, binary with its capacitor
Nsw2   plate2 band2 vss vss nmos_lvt l=20n nfin=20  ; 4 units, binary with its capacitor
Nsw3   plate3 band3 vss vss nmos_lvt l=20n nfin=40  ; 8 units, binary with its capacitor
Nsw4   plate4 band4 vss vss nmos_lvt l=20n nfin=80  ; 16 units, binary with its capacitor
Nsw5   plate5 band5 vss vss nmos_lvt l=20n nfin=160 ; 32 units, binary with its capacitor
Nsw6   plate6 band6 vss vss nmos_lvt l=20n nfin=320 ; 64 units, binary with its capacitor

* wire loads
Cplate0 plate0 vss {0.15f*cap_scale*wire_scale}
Cplate1 plate1 vss {0.15f*cap_scale*wire_scale}
Cplate2 plate2 vss {0.15f*cap_scale*wire_scale}
Cplate3 plate3 vss {0.15f*cap_scale*wire_scale}
Cplate4 plate4 vss {0.15f*cap_scale*wire_scale}
Cplate5 plate5 vss {0.15f*cap_scale*wire_scale}
Cplate6 plate6 vss {0.15f*cap_scale*wire_scale}

.ends band_bank
