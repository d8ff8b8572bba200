* pump_nofin.spice    a device drawn without a fin count
.subckt cell_a IN OUT VDD VSS
N1 OUT IN VDD VDD pmos_lvt l=20n
.ends
