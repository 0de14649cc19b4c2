* fingers.spice  Two-finger and one-finger devices, as Magic writes them
.subckt pair a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=6u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 a g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
C0 a b 1.5e-15
C1 g vss 2e-16
.ends pair
