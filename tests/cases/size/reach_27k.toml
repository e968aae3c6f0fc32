# 8-bit potentiometer, 27 kOhm, bulk architecture with 4 fine bits, the default limits otherwise

[block]
name = "dpp_b44_27k"
bits = 8
fine_bits = 4
rhl_nominal_ohm = 27e3
# relative centring band of the nominal R_HL
rhl_tolerance = 0.01

[supply]
vcc_min = 2.7
vcc_max = 5.5

[temperature]
min_c = -40
max_c = 85

[kit]
name = "sky130"

[resistor]
device = "sky130_fd_pr__res_high_po"
widths_um = [0.35, 0.69, 1.41, 2.85, 5.73]

[switch]
nfet = "sky130_fd_pr__nfet_g5v0d10v5"
pfet = "sky130_fd_pr__pfet_g5v0d10v5"
length_um = 0.5
wp_wn_ratio = 3

[targets]
inl_lsb = 1.0
dnl_lsb = 0.5
zse_lsb = 0.5
fse_lsb = 0.5
rw_ohm = 100
rhl_ohm = { min = 21.6e3, max = 32.4e3 }
iq_a = 1e-6
switch_ron_ohm = 100
# relative sigma of one unit resistor
sigma_u = 0.006
# wiper switch share of rw_ohm, at the worst corner
wiper_ron_ohm = 70
