# Band overlap below its 30 % budget at ss_hot

**Seen.** Neighbouring bands overlap by 18.3 % at ss_hot (ring bench, transistors), against the plan's 30 % budget; the specification's 10 % is met, and tt and ff_cold give 37.1 and 46.8 %.

**Cause.** The ring frequency moves about 1.6 times between tt and each other corner, so the bank needs a 3.4 to 1 capacitance ratio over 16 codes. That makes the steps near the fast end 17 %, wider than the slow corner's tuning span.

**Fix.** None yet. More Kvco or a fifth bank bit would restore the budget.
