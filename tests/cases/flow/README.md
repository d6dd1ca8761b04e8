# Flow report cases

Written for the tests of `rebec/flow.py` in the formats that the stock flow's
detailed router and OpenSTA print. The routing pair lists three violations
and one antenna net. The timing logs give unequal slacks at the two corners,
so that the worst of each check sits at a different corner.
