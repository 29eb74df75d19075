esker-trim top switch: off leak against on resistance over the channel length

* every size sits in one operating point, with ron read in the run at ss_cold (gate on, both
* sides at vcm) and the leak in the runs at ff, 1.08 V, 110 C (gate off, top-plate side at the
* ends of its range). each width gives the first design's pmos ron, 1.73 kohm at ss_cold, so
* the leaks compare at equal on-conductance.

.param vcm=0.6 step=1m

* side b on the named sources, side a on vcm
.subckt pmos_case on off high vdd w=1u l=0.13u ng=1
va a 0 {vcm}
xon a 0 on vdd sg13_lv_pmos w={w} l={l} ng={ng}
xoff a vdd off vdd sg13_lv_pmos w={w} l={l} ng={ng}
xhigh a vdd high vdd sg13_lv_pmos w={w} l={l} ng={ng}
.ends

.subckt nmos_case on off low vdd w=1u l=0.13u ng=1
va a 0 {vcm}
xon a vdd on 0 sg13_lv_nmos w={w} l={l} ng={ng}
xoff a 0 off 0 sg13_lv_nmos w={w} l={l} ng={ng}
xlow a 0 low 0 sg13_lv_nmos w={w} l={l} ng={ng}
.ends

* two in series at twice the width
.subckt pmos_stack on off high vdd w=1u l=0.13u ng=1
va a 0 {vcm}
xon1 a 0 on_mid vdd sg13_lv_pmos w={w} l={l} ng={ng}
xon2 on_mid 0 on vdd sg13_lv_pmos w={w} l={l} ng={ng}
xoff1 a vdd off_mid vdd sg13_lv_pmos w={w} l={l} ng={ng}
xoff2 off_mid vdd off vdd sg13_lv_pmos w={w} l={l} ng={ng}
xhigh1 a vdd high_mid vdd sg13_lv_pmos w={w} l={l} ng={ng}
xhigh2 high_mid vdd high vdd sg13_lv_pmos w={w} l={l} ng={ng}
.ends

.subckt nmos_stack on off low vdd w=1u l=0.13u ng=1
va a 0 {vcm}
xon1 a vdd on_mid 0 sg13_lv_nmos w={w} l={l} ng={ng}
xon2 on_mid vdd on 0 sg13_lv_nmos w={w} l={l} ng={ng}
xoff1 a 0 off_mid 0 sg13_lv_nmos w={w} l={l} ng={ng}
xoff2 off_mid 0 off 0 sg13_lv_nmos w={w} l={l} ng={ng}
xlow1 a 0 low_mid 0 sg13_lv_nmos w={w} l={l} ng={ng}
xlow2 low_mid 0 low 0 sg13_lv_nmos w={w} l={l} ng={ng}
.ends

vdd vdd 0 {vdd}
ven en 0 {dvdd}

* pmos, top plate at 1.07 V and at the top of its range, 1.12 V
xpmos_l013 on_pmos_l013 off_pmos_l013 edge_pmos_l013 vdd pmos_case w=26u l=0.13u ng=4
von_pmos_l013 on_pmos_l013 0 {vcm+step}
voff_pmos_l013 off_pmos_l013 0 1.07
vedge_pmos_l013 edge_pmos_l013 0 1.12
xpmos_l018 on_pmos_l018 off_pmos_l018 edge_pmos_l018 vdd pmos_case w=22.2u l=0.18u ng=4
von_pmos_l018 on_pmos_l018 0 {vcm+step}
voff_pmos_l018 off_pmos_l018 0 1.07
vedge_pmos_l018 edge_pmos_l018 0 1.12
xpmos_l025 on_pmos_l025 off_pmos_l025 edge_pmos_l025 vdd pmos_case w=23.3u l=0.25u ng=4
von_pmos_l025 on_pmos_l025 0 {vcm+step}
voff_pmos_l025 off_pmos_l025 0 1.07
vedge_pmos_l025 edge_pmos_l025 0 1.12
xpmos_l035 on_pmos_l035 off_pmos_l035 edge_pmos_l035 vdd pmos_case w=26.8u l=0.35u ng=4
von_pmos_l035 on_pmos_l035 0 {vcm+step}
voff_pmos_l035 off_pmos_l035 0 1.07
vedge_pmos_l035 edge_pmos_l035 0 1.12
xpmos_l050 on_pmos_l050 off_pmos_l050 edge_pmos_l050 vdd pmos_case w=33.1u l=0.5u ng=6
von_pmos_l050 on_pmos_l050 0 {vcm+step}
voff_pmos_l050 off_pmos_l050 0 1.07
vedge_pmos_l050 edge_pmos_l050 0 1.12
xpmos_l070 on_pmos_l070 off_pmos_l070 edge_pmos_l070 vdd pmos_case w=42.2u l=0.7u ng=8
von_pmos_l070 on_pmos_l070 0 {vcm+step}
voff_pmos_l070 off_pmos_l070 0 1.07
vedge_pmos_l070 edge_pmos_l070 0 1.12
xpmos_l100 on_pmos_l100 off_pmos_l100 edge_pmos_l100 vdd pmos_case w=56.3u l=1u ng=10
von_pmos_l100 on_pmos_l100 0 {vcm+step}
voff_pmos_l100 off_pmos_l100 0 1.07
vedge_pmos_l100 edge_pmos_l100 0 1.12

* nmos, top plate at 0.13 V and at the bottom of its range, 0.08 V
xnmos_l013 on_nmos_l013 off_nmos_l013 edge_nmos_l013 vdd nmos_case w=166u l=0.13u ng=28
von_nmos_l013 on_nmos_l013 0 {vcm+step}
voff_nmos_l013 off_nmos_l013 0 0.13
vedge_nmos_l013 edge_nmos_l013 0 0.08
xnmos_l018 on_nmos_l018 off_nmos_l018 edge_nmos_l018 vdd nmos_case w=41.9u l=0.18u ng=8
von_nmos_l018 on_nmos_l018 0 {vcm+step}
voff_nmos_l018 off_nmos_l018 0 0.13
vedge_nmos_l018 edge_nmos_l018 0 0.08
xnmos_l025 on_nmos_l025 off_nmos_l025 edge_nmos_l025 vdd nmos_case w=19.6u l=0.25u ng=4
von_nmos_l025 on_nmos_l025 0 {vcm+step}
voff_nmos_l025 off_nmos_l025 0 0.13
vedge_nmos_l025 edge_nmos_l025 0 0.08
xnmos_l035 on_nmos_l035 off_nmos_l035 edge_nmos_l035 vdd nmos_case w=11.5u l=0.35u ng=2
von_nmos_l035 on_nmos_l035 0 {vcm+step}
voff_nmos_l035 off_nmos_l035 0 0.13
vedge_nmos_l035 edge_nmos_l035 0 0.08
xnmos_l050 on_nmos_l050 off_nmos_l050 edge_nmos_l050 vdd nmos_case w=11u l=0.5u ng=2
von_nmos_l050 on_nmos_l050 0 {vcm+step}
voff_nmos_l050 off_nmos_l050 0 0.13
vedge_nmos_l050 edge_nmos_l050 0 0.08
xnmos_l070 on_nmos_l070 off_nmos_l070 edge_nmos_l070 vdd nmos_case w=11.5u l=0.7u ng=2
von_nmos_l070 on_nmos_l070 0 {vcm+step}
voff_nmos_l070 off_nmos_l070 0 0.13
vedge_nmos_l070 edge_nmos_l070 0 0.08
xnmos_l100 on_nmos_l100 off_nmos_l100 edge_nmos_l100 vdd nmos_case w=12.9u l=1u ng=2
von_nmos_l100 on_nmos_l100 0 {vcm+step}
voff_nmos_l100 off_nmos_l100 0 0.13
vedge_nmos_l100 edge_nmos_l100 0 0.08

* stacks at the chosen lengths, each device twice the width
xpmos_stack_l050 on_pmos_stack_l050 off_pmos_stack_l050 edge_pmos_stack_l050 vdd pmos_stack w=66.2u l=0.5u ng=12
von_pmos_stack_l050 on_pmos_stack_l050 0 {vcm+step}
voff_pmos_stack_l050 off_pmos_stack_l050 0 1.07
vedge_pmos_stack_l050 edge_pmos_stack_l050 0 1.12
xnmos_stack_l035 on_nmos_stack_l035 off_nmos_stack_l035 edge_nmos_stack_l035 vdd nmos_stack w=23u l=0.35u ng=4
von_nmos_stack_l035 on_nmos_stack_l035 0 {vcm+step}
voff_nmos_stack_l035 off_nmos_stack_l035 0 0.13
vedge_nmos_stack_l035 edge_nmos_stack_l035 0 0.08

* the switch itself, on, and off at both ends of the top plate's range
xswitch_on vcm on_switch en vdd 0 esker_tgsw
von_switch on_switch 0 {vcm+step}
vcm vcm 0 {vcm}
xswitch_1070 vcm top_1070 0 vdd 0 esker_tgsw
vtop_1070 top_1070 0 1.07
xswitch_1120 vcm top_1120 0 vdd 0 esker_tgsw
vtop_1120 top_1120 0 1.12
xswitch_0130 vcm top_0130 0 vdd 0 esker_tgsw
vtop_0130 top_0130 0 0.13
xswitch_0080 vcm top_0080 0 vdd 0 esker_tgsw
vtop_0080 top_0080 0 0.08

.control
op
foreach case pmos_l013 pmos_l018 pmos_l025 pmos_l035 pmos_l050 pmos_l070 pmos_l100 nmos_l013 nmos_l018 nmos_l025 nmos_l035 nmos_l050 nmos_l070 nmos_l100 pmos_stack_l050 nmos_stack_l035
  let ron_kohm = abs(1e-3 / i(von_$case)) / 1000
  let leak_na = abs(i(voff_$case)) * 1e9
  let edge_na = abs(i(vedge_$case)) * 1e9
  echo "ron_kohm_$case = $&ron_kohm"
  echo "leak_na_$case = $&leak_na"
  echo "edge_leak_na_$case = $&edge_na"
end
let ron_kohm = abs(1e-3 / i(von_switch)) / 1000
echo "ron_kohm_switch = $&ron_kohm"
foreach level 1070 1120 0130 0080
  let leak_na = abs(i(vtop_$level)) * 1e9
  echo "leak_na_switch_$level = $&leak_na"
end
.endc
.end
