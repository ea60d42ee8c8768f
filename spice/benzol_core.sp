* benzol_core: measurement and reference oscillators on their matched array
.subckt benzol_core vdd vss sx sd tm sl0 sl1 sl2 en ckm ckr
xoscm sx sd bm sm tm sl0 sl1 sl2 en ckm vdd vss benzol_oscm
xoscr xr br fr en ckr vdd vss benzol_oscr
xarray sx bm sm xr br fr vss benzol_array
.ends benzol_core
