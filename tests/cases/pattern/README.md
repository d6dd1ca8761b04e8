# Edge displacement inputs

These files hold bad runs for `rebec.pattern`, which must fail on each of them.

| File             | Content                                                                    |
|------------------|----------------------------------------------------------------------------|
| `garbled.txt`    | a run in wrdata form whose second row holds text and whose third is short  |
| `no_clk_out.txt` | p0 at 2.5 GHz with the rails, a reference edge and one pulse, but no clk_out |

The tests also name `missing.txt`, which is left out on purpose.
