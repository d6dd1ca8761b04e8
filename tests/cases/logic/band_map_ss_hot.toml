# ==============================================================================
# band_map_ss_hot.toml  ring bands at ss_hot for the logic bench
# ==============================================================================
# Figures as printed by the sign-off run at commit fde9287 (transistors). The
# ring lines are those of the ring bench's tuning step (rebec.ring tuning on
# that run's band sweeps); the park lines are the model bench's.

corner = "ss_hot"

window_low_v = 0.161081
window_high_v = 0.436929
park_level_v = 0.291317
park_tau_ns = 71.8285

ring_ghz_band00_low = 3.00048
ring_ghz_band00_mid = 2.79073
ring_ghz_band00_high = 2.48555
ring_ghz_band01_low = 2.56798
ring_ghz_band01_mid = 2.37826
ring_ghz_band01_high = 2.10486
ring_ghz_band02_low = 2.22498
ring_ghz_band02_mid = 2.0564
ring_ghz_band02_high = 1.81432
ring_ghz_band03_low = 1.95387
ring_ghz_band03_mid = 1.80421
ring_ghz_band03_high = 1.58967
ring_ghz_band04_low = 1.7366
ring_ghz_band04_mid = 1.60319
ring_ghz_band04_high = 1.41184
ring_ghz_band05_low = 1.56077
ring_ghz_band05_mid = 1.44094
ring_ghz_band05_high = 1.26884
ring_ghz_band06_low = 1.4158
ring_ghz_band06_mid = 1.30732
ring_ghz_band06_high = 1.15133
ring_ghz_band07_low = 1.29483
ring_ghz_band07_mid = 1.19588
ring_ghz_band07_high = 1.0534
ring_ghz_band08_low = 1.19214
ring_ghz_band08_mid = 1.10128
ring_ghz_band08_high = 0.970318
ring_ghz_band09_low = 1.10451
ring_ghz_band09_mid = 1.02056
ring_ghz_band09_high = 0.899423
ring_ghz_band10_low = 1.02863
ring_ghz_band10_mid = 0.950639
ring_ghz_band10_high = 0.838003
ring_ghz_band11_low = 0.962454
ring_ghz_band11_mid = 0.889643
ring_ghz_band11_high = 0.784415
ring_ghz_band12_low = 0.904078
ring_ghz_band12_mid = 0.835825
ring_ghz_band12_high = 0.737117
ring_ghz_band13_low = 0.852427
ring_ghz_band13_mid = 0.788196
ring_ghz_band13_high = 0.695246
ring_ghz_band14_low = 0.806269
ring_ghz_band14_mid = 0.745627
ring_ghz_band14_high = 0.657808
ring_ghz_band15_low = 0.76487
ring_ghz_band15_mid = 0.707438
ring_ghz_band15_high = 0.624209
