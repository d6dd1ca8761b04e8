# Rows for the wire-load table's tests
include = "limits.toml"

[[spec]]
name   = "offset"
figure = "model.offset_ps"
min    = -4
max    = 4
unit   = "ps"

[[spec]]
name    = "spare"
figure  = "model.spare"
max     = 1
stretch = true
