* pair, extracted by Magic
.subckt pair inp inn outp outn tail vdda vssa
X0 outn inp tail tail sg13_hv_pmos ad=1p pd=2u as=1.5p ps=3u w=10u l=0.5u pre_layout=0
X1 tail inp outn tail sg13_hv_pmos ad=2p pd=4u as=1p ps=2u w=10u l=0.5u pre_layout=0
X2 outp inn tail tail sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X3 tail tail tail tail sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X4 outp inp vssa vssa sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=1u pre_layout=0
X5 outp outn cap_cmim l=5u w=5u
X6 outp outn cap_cmim l=5u w=5u
X7 vssa vssa cap_cmim l=5u w=5u
X8 vdda tail vssa rppd l=10u w=0.5u
Cw0 outp outn 1.5e-15
Cw1 tail vssa 2e-15
.ends
