# Logic bench inputs

The logic bench closes the sequencer's loops around the loop model with the
block figures of one corner. Each corner has two files, both taken from the
sign-off run at commit fde9287 (transistors).

| File                     | Source                                                                 |
|--------------------------|------------------------------------------------------------------------|
| `band_map_CORNER.toml`   | the ring bench's printed band figures and the model bench's park figures, copied line by line |
| `model_params_CORNER.json` | the model bench's `model_params.json`, written by `rebec.model` and copied unchanged |

The band map's `ring_ghz_bandNN_*` lines were printed by `rebec.ring tuning`
on that run's band sweeps; the ring bench prints the same lines from this
revision on.
