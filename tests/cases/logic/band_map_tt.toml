# ==============================================================================
# band_map_tt.toml  ring bands at tt for the logic bench
# ==============================================================================
# Figures as printed by the sign-off run at commit fde9287 (transistors). The
# ring lines are those of the ring bench's tuning step (rebec.ring tuning on
# that run's band sweeps); the park lines are the model bench's.

corner = "tt"

window_low_v = 0.16633
window_high_v = 0.461179
park_level_v = 0.309282
park_tau_ns = 46.9527

ring_ghz_band00_low = 4.88781
ring_ghz_band00_mid = 4.49372
ring_ghz_band00_high = 3.89281
ring_ghz_band01_low = 4.22525
ring_ghz_band01_mid = 3.86481
ring_ghz_band01_high = 3.32299
ring_ghz_band02_low = 3.69236
ring_ghz_band02_mid = 3.36903
ring_ghz_band02_high = 2.88581
ring_ghz_band03_low = 3.26545
ring_ghz_band03_mid = 2.97596
ring_ghz_band03_high = 2.54373
ring_ghz_band04_low = 2.91891
ring_ghz_band04_mid = 2.65881
ring_ghz_band04_high = 2.27005
ring_ghz_band05_low = 2.63565
ring_ghz_band05_mid = 2.40037
ring_ghz_band05_high = 2.04821
ring_ghz_band06_low = 2.39998
ring_ghz_band06_mid = 2.18571
ring_ghz_band06_high = 1.86452
ring_ghz_band07_low = 2.20196
ring_ghz_band07_mid = 2.00549
ring_ghz_band07_high = 1.71058
ring_ghz_band08_low = 2.03267
ring_ghz_band08_mid = 1.85152
ring_ghz_band08_high = 1.57919
ring_ghz_band09_low = 1.88758
ring_ghz_band09_mid = 1.71958
ring_ghz_band09_high = 1.46667
ring_ghz_band10_low = 1.76132
ring_ghz_band10_mid = 1.60476
ring_ghz_band10_high = 1.36876
ring_ghz_band11_low = 1.65079
ring_ghz_band11_mid = 1.50425
ring_ghz_band11_high = 1.28309
ring_ghz_band12_low = 1.55292
ring_ghz_band12_mid = 1.41523
ring_ghz_band12_high = 1.20719
ring_ghz_band13_low = 1.46612
ring_ghz_band13_mid = 1.33625
ring_ghz_band13_high = 1.13985
ring_ghz_band14_low = 1.38832
ring_ghz_band14_mid = 1.26546
ring_ghz_band14_high = 1.0795
ring_ghz_band15_low = 1.31839
ring_ghz_band15_mid = 1.20181
ring_ghz_band15_high = 1.02522
