# ==============================================================================
# band_map_ff_cold.toml  ring bands at ff_cold for the logic bench
# ==============================================================================
# Figures as printed by the sign-off run at commit fde9287 (transistors). The
# ring lines are those of the ring bench's tuning step (rebec.ring tuning on
# that run's band sweeps); the park lines are the model bench's.

corner = "ff_cold"

window_low_v = 0.173673
window_high_v = 0.484887
park_level_v = 0.326999
park_tau_ns = 29.0391

ring_ghz_band00_low = 7.87898
ring_ghz_band00_mid = 7.25322
ring_ghz_band00_high = 6.2106
ring_ghz_band01_low = 6.93474
ring_ghz_band01_mid = 6.34996
ring_ghz_band01_high = 5.39051
ring_ghz_band02_low = 6.15069
ring_ghz_band02_mid = 5.61283
ring_ghz_band02_high = 4.73514
ring_ghz_band03_low = 5.50442
ring_ghz_band03_mid = 5.01412
ring_ghz_band03_high = 4.21383
ring_ghz_band04_low = 4.96768
ring_ghz_band04_mid = 4.52027
ring_ghz_band04_high = 3.79017
ring_ghz_band05_low = 4.52073
ring_ghz_band05_mid = 4.11102
ring_ghz_band05_high = 3.44231
ring_ghz_band06_low = 4.14285
ring_ghz_band06_mid = 3.76613
ring_ghz_band06_high = 3.15071
ring_ghz_band07_low = 3.82127
ring_ghz_band07_mid = 3.47314
ring_ghz_band07_high = 2.90388
ring_ghz_band08_low = 3.54314
ring_ghz_band08_mid = 3.2201
ring_ghz_band08_high = 2.69139
ring_ghz_band09_low = 3.30282
ring_ghz_band09_mid = 3.00154
ring_ghz_band09_high = 2.50811
ring_ghz_band10_low = 3.09197
ring_ghz_band10_mid = 2.80993
ring_ghz_band10_high = 2.34756
ring_ghz_band11_low = 2.90623
ring_ghz_band11_mid = 2.64116
ring_ghz_band11_high = 2.20642
ring_ghz_band12_low = 2.7407
ring_ghz_band12_mid = 2.49077
ring_ghz_band12_high = 2.08072
ring_ghz_band13_low = 2.59318
ring_ghz_band13_mid = 2.35678
ring_ghz_band13_high = 1.96875
ring_ghz_band14_low = 2.46037
ring_ghz_band14_mid = 2.23615
ring_ghz_band14_high = 1.86793
ring_ghz_band15_low = 2.34055
ring_ghz_band15_mid = 2.12731
ring_ghz_band15_high = 1.77701
