* Two-pole loop broken as the stability bench breaks a gate line

.param gm1=1m r1=100k c1=10p gm2=1m r2=10k c2=0.25p rin=10k cin=0.25p sign=1

* first stage, inverting: gate drives node a
g1 a 0 gate 0 {gm1}
r1 a 0 {r1}
c1 a 0 {c1}

* second stage, non-inverting for sign=1: node a drives the return side
g2 0 return a 0 {gm2 * sign}
r2 return 0 {r2}
c2 return 0 {c2}

* load on the gate side
rin gate 0 {rin}
cin gate 0 {cin}

* break: 0 V source, return side positive, and a current source into the gate side
vbreak_case return gate dc 0 ac 0
ibreak_case 0 gate dc 0 ac 0

.control
set appendwrite

* voltage injection
alter @vbreak_case[acmag]=1
ac dec 40 1k 10g
let case_gate_v = v(gate)
settype notype case_gate_v
write two_pole_loop.raw case_gate_v
destroy all

* current injection
alter @vbreak_case[acmag]=0
alter @ibreak_case[acmag]=1
ac dec 40 1k 10g
let case_break_i = i(vbreak_case)
settype notype case_break_i
write two_pole_loop.raw case_break_i
.endc

.end
