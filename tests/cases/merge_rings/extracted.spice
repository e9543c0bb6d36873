* leota_core, extracted by Magic
.subckt leota_core TX ANT G GSH VSS
X0 tx g ant VSS sg13_hv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=0.45u pre_layout=0
X1 ant g tx VSS sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=0.45u pre_layout=0
X2 tx g ant VSS sg13_hv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=0.45u pre_layout=0
C0 tx VSS 1.5e-15
X3 xarm_mid gsh tx VSS sg13_hv_nmos ad=0.5p pd=1u as=0.25p ps=2u w=2u l=0.45u pre_layout=0
X4 tx g ant VSS sg13_hv_nmos ad=1p pd=3u
+ as=2p ps=4u w=2u l=0.45u pre_layout=0
X5 tx gsh xarm_mid VSS sg13_hv_nmos ad=0.75p pd=1.5u as=0.125p ps=0.5u w=2u l=0.45u pre_layout=0
X6 xarm_mid VSS VSS rhigh l=3u w=1u b=0
Rfloat0 net_1 0 1e15
.ends
