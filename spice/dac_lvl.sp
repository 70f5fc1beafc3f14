* dac_lvl: level stage

.subckt dac_lvl vdrvh vss q qb swp swn
XMpp swp qb vdrvh vdrvh sg13_lv_pmos w=2u l=0.13u ng=1   ; strong pull-up: swp rises in about 1 ns
XMpn swp qb vss   vss   sg13_lv_nmos w=0.15u l=4u ng=1   ; weak pull-down: Ip/In about 5 to 10
XMnp swn q  vdrvh vdrvh sg13_lv_pmos w=2u l=0.13u ng=1   ; the same pair for swn
XMnn swn q  vss   vss   sg13_lv_nmos w=0.15u l=4u ng=1
* estimated wire loads of the local output nets (the route to the array cell belongs to the top)
XCw1 swp vss cparasitic c=5f
XCw2 swn vss cparasitic c=5f
.ends dac_lvl
