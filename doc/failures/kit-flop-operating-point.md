# Kit flip-flop has no operating point with its clock low

**Seen.** The serializer's load flip-flop (DFFHQNx1_ASAP7_75t_R, extracted view) gave NaN in the operating point whenever its clock was low at time zero, even alone.

**Cause.** Not found; the extracted view's internal state has no unique DC solution there.

**Fix.** Block testbenches whose clock starts low ramp the supply with `uic` and preset the coupled inputs. In the loop bench the operating point converges with the flip-flop in place.
