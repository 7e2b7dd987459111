# Limits of the LNA without corners, for the optimiser's tests
# Specification of the 5.9 GHz image-reject LNA on IHP SG13G2

kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "s21_db"
figure = "sp.s21_db"
min = 12
unit = "dB"
about = "S21 at 5.9 GHz"

[[spec]]
name = "nf_db"
figure = "noise.nf_db"
min = 0
max = 4.0
unit = "dB"
about = "noise figure at 5.9 GHz against a 50 ohm source at 290 K"

[[spec]]
name = "s11_db"
figure = "sp.s11_db"
max = -10
unit = "dB"
about = "worst S11 from 5.7 to 6.1 GHz"

[[spec]]
name = "rejection_db"
figure = "sp.rejection_db"
min = 15
unit = "dB"
about = "S21(5.9 GHz) - S21(7.3 GHz)"

[[spec]]
name = "idd_ma"
figure = "sp.idd_ma"
min = 0
max = 6
unit = "mA"
about = "supply current, bias included"

[[spec]]
name = "k_min"
figure = "sp.k_min"
min = 1
about = "least Rollett K from 0.1 to 20 GHz"

[[spec]]
name = "mu_min"
figure = "sp.mu_min"
min = 1
about = "least Edwards-Sinsky mu from 0.1 to 20 GHz"

[[spec]]
name = "ring_mv"
figure = "startup.ring_mv"
min = 0
max = 1
unit = "mV"
about = "output peak-to-peak over the last 10 ns of a 100 ns run: vdd ramped in 10 ns or less, one input step once the bias has settled"

[[spec]]
name = "rejection_mc_db"
figure = "sp.rejection_db"
min = 15
samples = 30
unit = "dB"
about = "rejection in each of 30 fixed-seed mismatch samples"

# Stretch rows
[[spec]]
name = "rejection_stretch_db"
figure = "sp.rejection_db"
min = 25
stretch = true
unit = "dB"

[[spec]]
name = "iip3_dbm"
figure = "ip3.iip3_dbm"
min = -10
stretch = true
unit = "dBm"
about = "two-tone input IP3 at 5.9 GHz"

[[spec]]
name = "s22_db"
figure = "sp.s22_db"
max = -10
stretch = true
unit = "dB"
about = "worst S22 from 5.7 to 6.1 GHz"

[[spec]]
name = "notch_mc_spread"
figure = "sp.notch_ghz"
max = 0.01
samples = 30
statistic = "sigma/mean"
stretch = true
about = "notch frequency spread over 30 mismatch samples"

# Published chip, as stretch rows
[[spec]]
name = "paper_s21_db"
figure = "sp.s21_db"
min = 15.2
stretch = true
unit = "dB"

[[spec]]
name = "paper_nf_db"
figure = "noise.nf_db"
max = 3.2
stretch = true
unit = "dB"

[[spec]]
name = "paper_rejection_db"
figure = "sp.rejection_db"
min = 27
stretch = true
unit = "dB"

[[spec]]
name = "paper_power_ma"
figure = "sp.idd_ma"
max = 5.08
stretch = true
unit = "mA"
about = "6.1 mW at 1.2 V"

[[spec]]
name = "paper_area_um2"
figure = "lna.area_um2"
max = 690000
stretch = true
unit = "um2"
about = "chip with pads"
