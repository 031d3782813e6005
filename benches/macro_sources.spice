* supply, bench current and references of a macro bench

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
ibench vbench ibias 5u
xcibias ibias 0 cparasitic c=1p

vrefp refp_source 0 0.8
rrefp refp_source refp 200
vrefn refn_source 0 0.4
rrefn refn_source refn 200

