* devices without a subcircuit
X0 topp bpa cap_cmim l=2u w=2u
X1 topp bpb cap_cmim l=2u w=2u
Cw0 topp vss 1e-15
.end
