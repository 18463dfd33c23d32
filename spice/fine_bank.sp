* ------------------------------------------------------------------------------
* fine_bank.sp    scaled-cell fine capacitors on one ring node
* ------------------------------------------------------------------------------

.subckt fine_bank node fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd vss

* switched capacitors
* Every cell is a scaled copy with the same plate shunt ratio (0.60) and the same R*C, so its
* plate swing and its share of switch loss are the same and the weights stay binary at every corner.
* The shunt of bits 0 and 1 is their plate wire and drain alone, so the capacitors were scaled down
* for a smaller LSB with the ideal shunts kept, which keeps the ratio equal.
* Bits 0 and 1 weigh the same here, because bit 0 is wired on one of the two fine nodes only.
C0       node   plate0 {0.2941f*cap_scale}
C1       node   plate1 {0.2941f*cap_scale}
C2       node   plate2 {0.5885f*cap_scale}
C3       node   plate3 {1.1770f*cap_scale}
C4       node   plate4 {2.3539f*cap_scale}
C5       node   plate5 {4.7077f*cap_scale}
C6       node   plate6 {9.4154f*cap_scale}
C7       node   plate7 {18.8309f*cap_scale}

* plate shunts
Cshunt2  plate2 vss    {0.1650f*cap_scale}
Cshunt3  plate3 vss    {0.4950f*cap_scale}
Cshunt4  plate4 vss    {1.1550f*cap_scale}
Cshunt5  plate5 vss    {2.4750f*cap_scale}
Cshunt6  plate6 vss    {5.1150f*cap_scale}
Cshunt7  plate7 vss    {10.3950f*cap_scale}

* switches
Nsw0     plate0 fine0 vss vss nmos_lvt l=20n nfin=1   ; unit cell, its plate wire and drain are its whole shunt
Nsw1     plate1 fine1 vss vss nmos_lvt l=20n nfin=1   ; unit cell, like bit 0
Nsw2     plate2 fine2 vss vss nmos_lvt l=20n nfin=2   ; 2 unit cells
Nsw3     plate3 fine3 vss vss nmos_lvt l=20n nfin=4   ; 4 unit cells
Nsw4     plate4 fine4 vss vss nmos_lvt l=20n nfin=8   ; 8 unit cells
Nsw5     plate5 fine5 vss vss nmos_lvt l=20n nfin=16  ; 16 unit cells
Nsw6     plate6 fine6 vss vss nmos_lvt l=20n nfin=32  ; 32 unit cells
Nsw7     plate7 fine7 vss vss nmos_lvt l=20n nfin=64  ; 64 unit cells

* wire loads
Cplate0  plate0 vss    {0.15f*cap_scale*wire_scale}
Cplate1  plate1 vss    {0.15f*cap_scale*wire_scale}
Cplate2  plate2 vss    {0.15f*cap_scale*wire_scale}
Cplate3  plate3 vss    {0.15f*cap_scale*wire_scale}
Cplate4  plate4 vss    {0.15f*cap_scale*wire_scale}
Cplate5  plate5 vss    {0.15f*cap_scale*wire_scale}
Cplate6  plate6 vss    {0.15f*cap_scale*wire_scale}
Cplate7  plate7 vss    {0.15f*cap_scale*wire_scale}

.ends fine_bank
