* ---------------------------------------------------------------------------
* drive_receiver.spice    gated leaf with a bias pin
* ---------------------------------------------------------------------------
.subckt case_receiver IN CTL OUT BIAS VDD VSS
*.PININFO IN:I CTL:I OUT:O BIAS:B VDD:B VSS:B
N1 OUT IN mid VSS nmos_lvt l=20n nfin=2
N2 mid CTL VSS VSS nmos_lvt l=20n nfin=2
N3 OUT IN VDD VDD pmos_lvt l=20n nfin=2
N4 OUT CTL VDD VDD pmos_lvt l=20n nfin=2
N5 BIAS BIAS VSS VSS nmos_lvt l=40n nfin=1
.ends
