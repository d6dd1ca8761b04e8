# Park divider leaked into vctrl

**Seen.** With the park divider's middle tied straight to vctrl, the pump bench's idle current (both pulses off, vctrl held at 0.31 V) was 90 nA at ss_hot with single lvt switches, 27 nA with regular-threshold switches and 16 nA with stacked regular-threshold switches. At the low pump current (17 uA) 90 nA moves the PFD zero by 17 ps.

**Cause.** The off PMOS switch at the top of the divider leaks about 23 nA at 125 C, and its current flowed into vctrl through Rdiv_top.

**Fix.** The divider feeds a park node that reaches vctrl through a 64-fin transmission gate in hold only. Outside hold a 4-fin gate ties the park node to the dummy node, so the open park switch has only the follower's offset across it and the divider's leakage goes to the follower. The idle current at ss_hot is now 1.7 nA or less over the window (pump bench, transistors).
