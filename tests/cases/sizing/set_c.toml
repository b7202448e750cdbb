# Sizing targets, set C

# full-scale pixel current at Vpix = 0 V, tt 27 C, uA
fullscale_current_ua = 0.9

# column voltage that the conveyor holds at its VREF input, V
vcol = 3.1

# integration range below the reset level, V
integration_range_v = 1.6

# column line capacitance, pF
c_col_pf = 0.5

# pixel pitch in both directions, um
pitch_um = 15.0

# Goals beyond the specification, each tightening its own row, for example
#   fpn_pct = 0.5
[goals]
