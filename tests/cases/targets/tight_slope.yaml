# Soft-start ramp target with a slope tolerance just under what the passives spread needs
block: softstart_ramp
kit: ihp-sg13g2
devices:
  nmos: sg13_hv_nmos
  pmos: sg13_hv_pmos
  resistor: rppd
  capacitor: cap_cmim
vref_v: 0.4
breakpoints_of_vref: [0.4, 0.5, 0.7]
slopes_mv_per_us: [2.5, 5.0, 7.5, 12.5]
supply_v: {min: 3.0, max: 3.6}
logic_supply_v: {min: 1.08, max: 1.32}
temperature_c: {min: -40, max: 85}
budget:
  current_ua: 10
  area_mm2: 0.03
  shutdown_current_na: 50
tolerance:
  slope_pct: 23.15
  slope_ratio_pct: 5
  trip_mv: 10
  step_mv: 2
monte_carlo:
  samples: 40
  seed: 1
