# A second filter of the biquad, far from the worked case's Butterworth: f0 of 100 kHz and Q of 2
# with the same C1 and C2, so that R3 comes out well under R1 and R2. The corners, conveyor and
# trim are the worked case's. Read by `himsi biquad tests/cases/filters/f100k_q2.toml --out DIR`.
base = "../../../design/worked_case.toml"

[filter]
f0_hz = 100000
q = 2
c1_pf = 20
c2_pf = 40
unit_pf = 0.25
# equation (5) gives R1 = R2 = 56269.8 Ohm and R3 = 19894.4 Ohm
r1_ohm = 56300
r2_ohm = 56300
r3_ohm = 19900
