* a transistor line with a word that is no parameter
.subckt pair A B G VSS
X1 A G B VSS sg13_lv_nmos ad=10f pd=1u as=20f ps=2u w=0.5u l=1u junk
.ends pair
