* ---------------------------------------------------------------------------
* drive_source.spice    inverter leaf with pin directions
* ---------------------------------------------------------------------------
.subckt case_source EN OUT VDD VSS
*.PININFO EN:I OUT:O VDD:B VSS:B
N1 OUT EN VSS VSS nmos_lvt l=20n nfin=2
N2 OUT EN VDD VDD pmos_lvt l=20n nfin=2
.ends
