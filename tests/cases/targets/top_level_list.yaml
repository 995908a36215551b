# Soft-start ramp target written as a list
- block: softstart_ramp
- kit: ihp-sg13g2
- vref_v: 0.4
- breakpoints_of_vref: [0.4, 0.5, 0.7]
- slopes_mv_per_us: [2.5, 5.0, 7.5, 12.5]
