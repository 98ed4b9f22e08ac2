* unit rppd of two degeneration nodes and their dummies as Magic writes them
.subckt cell vdd degen0 degen1 vss
X0 vdd degen1 vss rppd l=30.5u w=2u b=0
X1 degen1 vdd vss rppd l=30.5u w=2u b=0
X2 vdd degen0 vss rppd l=30.5u w=2u b=0
X3 vdd vdd vss rppd l=30.5u w=2u b=0
X4 vdd degen1 vss rppd l=30.5u w=2u b=0
X5 vdd vdd vss rppd l=30.5u w=2u b=0
X6 vdd degen1 vss rppd l=15u w=2u b=0
X7 degen1 degen0 vss sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u
C0 degen1 vss 2.5e-15
.ends cell
