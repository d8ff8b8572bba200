* pump_cells.spice    three small cells for the mismatch draw
.subckt cell_a IN OUT VDD VSS
N1 OUT IN VDD VDD pmos_lvt l=20n nfin=4
N2 OUT IN VSS VSS nmos_lvt l=20n nfin=1
C1 OUT VSS {1f*cscale} m=1
.ends

.subckt cell_skip IN OUT VDD VSS
N1 OUT IN VSS VSS nmos_lvt l=20n nfin=9
.ends

.subckt cell_b IN OUT VDD VSS
R1 IN MID {1k*rscale} m=1
N1 OUT MID VSS VSS nmos_lvt l=40n nfin=16
.ends
