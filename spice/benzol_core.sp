* benzol_core: measurement and reference oscillators
.subckt benzol_core vdd vss sx sd tm sl0 sl1 sl2 en ckm ckr
xoscm sx sd tm sl0 sl1 sl2 en ckm vdd vss benzol_oscm
xoscr en ckr vdd vss benzol_oscr
.ends benzol_core
