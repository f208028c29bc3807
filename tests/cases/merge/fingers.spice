* three fingers of one device, one drawn the other way round, and a lone device
.subckt pair A B G VSS
X1 A G B VSS sg13_lv_nmos ad=10f pd=1u as=20f ps=2u w=0.5u l=1u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=30f pd=3u as=40f ps=4u w=0.5u l=1u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=50f pd=5u as=60f ps=6u w=0.5u l=1u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=10f pd=1u as=10f ps=1u w=0.5u l=2u pre_layout=0
X5 A B VSS rhigh l=34u w=0.5u b=0
C1 A VSS 1.5e-15
.ends pair
