# Offset measurement inputs

These files hold bad runs for `rebec.offset`, which must fail on each of them.

| File          | Content                                                                 |
|---------------|-------------------------------------------------------------------------|
| `garbled.txt` | a run in wrdata form whose second row holds text and whose third is short |
| `no_div.txt`  | a free-running p0 at 2.5 GHz with the rails, but no inj, div, reference or pump columns |

The tests also name `missing.txt`, which is left out on purpose.
