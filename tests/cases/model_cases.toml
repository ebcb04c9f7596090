# Pumps of known answer for tests/test_model.py, worked out by hand from the model's equations:
#   V2 = 2 g2 VDD - (I + Ia) R2 / s,  OUT = V2 + g3 VDD - I R3 / s,  s = 1 with both slices, 0.5 with one
#   IDD = 2 (I + s Ia) + I + s (loss2 + loss3) f C VDD + logic,  f C = 50 MHz x 36 pF

# A lossless pump triples its supply and draws three times its load
[ideal]
vdd = 1.2
g2 = 1.0
r2 = 0.0
loss2 = 0.0
g3 = 1.0
r3 = 0.0
loss3 = 0.0
refill = 0.0
logic = 0.0
load = 100e-6
v2 = 2.4
out = 3.6
supply = 300e-6
efficiency = 100.0

# 2.1384 - 102 uA x 600 = 2.0772 V, 2.0772 + 1.0584 - 100 uA x 650 = 3.0706 V
# 204 + 38.88 + 100 + 58.32 + 20 = 421.2 uA
[lossy]
vdd = 1.08
g2 = 0.99
r2 = 600.0
loss2 = 0.02
g3 = 0.98
r3 = 650.0
loss3 = 0.03
refill = 2e-6
logic = 20e-6
load = 100e-6
v2 = 2.0772
out = 3.0706
supply = 421.2e-6

# The same pump on one slice at 20 uA: 2.1384 - 21 uA x 1200 = 2.1132 V, 2.1132 + 1.0584 - 26 mV = 3.1456 V
[lossy_one_slice]
load = 20e-6
v2 = 2.1132
out = 3.1456

# Block readings that the lossy pump gives at 50 and 150 uA
# doubler: (load, V2, switch and driver current, logic current)
# core: (load, OUT - V2, driver current, V2 current, logic current)
[fit]
doubler = [[50e-6, 2.1084, 138.88e-6, 20e-6], [150e-6, 2.0484, 338.88e-6, 20e-6]]
core = [[50e-6, 1.0259, 108.32e-6, 52e-6, 20e-6], [150e-6, 0.9609, 208.32e-6, 152e-6, 20e-6]]
