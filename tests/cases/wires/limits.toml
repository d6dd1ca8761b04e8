# Locked rows for the wire-load table's tests
[[spec]]
name   = "spur"
figure = "loop.ref_spur_dbc"
max    = -30
unit   = "dBc"

[[spec]]
name   = "route"
figure = "flow.route"
max    = 0
unit   = "violations"
