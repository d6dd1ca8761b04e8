# Block decks started away from the settled rail

**Seen.** The model bench's lock point with the IP's loads at ss_hot read -9.02 ps while the ring bench read -4.34 ps (sign-off run of the split-run revision), and the PFD zero sat 9.29 ps from it (row inj_offset). The correction decks started vvirt and vrep at 0.55 V, where vvirt settles at 0.534 V at ss_hot, and the pump-zero deck fed vrep at 0.55 V scaled by vdd with vctrl at 0.31 V.

**Cause.** vrep can fall only through the rail's bleed, so it was still high at the reference edges. Starting vvirt and vrep at the preset run's settled vvirt alone brought the model bench's lock point at ss_hot to -4.63 ps, within 0.3 ps of the ring bench's (model bench, ss_hot, commit "Block decks start vvirt and vrep at the preset run's settled vvirt"). The decks then read vrep - vvirt at each correction run's reference edge: -1.8 mV at ss_hot, and -4.3 to -4.9 mV at tt, where those edges fall about 1 ns into the run. The rail's and the pulser's own nodes started at 0 V, so the pulser's replica stages charged from vrep at the start and the rail rang a few mV either side of vvirt for about 4 ns.

**Fix.** Every block deck starts vvirt and vrep at the preset run's settled levels, and the rail's and the pulser's own nodes at their operating point for that vvirt and band, from a short operating-point run. The open bank plates of the pulser's replica stages start at their stage node, as the running pulser holds them: at the operating point they sat at 0 V, the first fall pulled them below ground through their switches, and the pulse came out 29 ps wide at tt. The zero deck feeds vrep and vvirt at the settled levels and holds vctrl at the operating point. With these starts vrep - vvirt at the correction runs' reference edges is -1.3 mV at tt (model bench, tt, commit "Offset takes the divider's lag on the injected fall"). What remains is the rail's own slow recovery after the ring's start, which the push-pull rail addresses.
