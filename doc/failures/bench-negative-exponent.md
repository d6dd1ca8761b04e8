# Bench arguments read as options

**Seen.** The ring bench stopped at ss_hot with "unrecognized arguments: -6.22215e-5 ..." when a fine pass centred on a lock point near zero, and the loop bench stopped at tt after its loop run on --lock -4.7e-13.

**Cause.** Python's argument parser takes a value that starts with a minus sign and is written with an exponent for an option name.

**Fix.** The ring bench passes its phase-error shares in fixed point, and the loop bench passes negative values as option=value (--lock=, --predicted=).
