# Rebec datasheet

## 1 Description

Rebec is an injection-locked clock multiplier for the transmit serializer of a serial link, in ASAP7 at 0.7 V. It multiplies a 250 to 333 MHz reference by 24 to a 6.0 to 8.0 GHz line-rate clock. A three-stage current-starved ring runs at eight times the reference and is realigned by a pull-down pulse on tap p0 once each reference cycle. The majority function of the three taps, built from symmetric NAND gates, gives the output at three times the ring frequency. A charge-pump loop holds the ring's free-running frequency under the injection, and a window monitor on the control voltage reports when that loop runs out of range. Every figure here is pre-layout, from schematic transistor netlists with estimated wire loads of 0.15 fF a net.

## 2 Ports

The ports of the top level, `spice/rebec.sp`, are listed below.

| Port | Direction | Meaning |
|------|-----------|---------|
| ref_in | in | reference clock, 250 to 333 MHz |
| band0 to band3 | in | ring capacitor band, band0 the LSB; code 0 is the fastest band |
| inj_en | in | enables the injection pulse |
| hold | in | disables both pump currents and parks vctrl near 0.31 V |
| gain | in | raises the pump current 24 times and bypasses R1, for injection mode |
| clk_out | out | line-rate clock, loaded by the serializer's clock input |
| clk_ref | out | buffered reference for the sequencer |
| clk_div | out | ring frequency divided by 8, retimed on p0 |
| vlow, vhigh | out | vctrl below or above the monitor window |
| vdd, vss | supply | 0.7 V within 5 % |

## 3 Blocks

Each block is one subcircuit in `spice/`. Their main sizes are given below.

| Block | Function | Main sizes |
|-------|----------|------------|
| refbuf | squarer with two matched branches | 6/6, 12/12 fins, then 8/8 and 24/24 a branch |
| pulser | gated NAND pulse, width from three 1/32-scale replica ring stages on vvirt | NAND 8 fins, switch driver 32/32 fins |
| pfd | tri-state PFD of static flip-flops, reset delay about 30 ps, reference replica path | replica copies the pulser's gates, a tap buffer, the divider's receiver and output gate |
| cp | current-steering pump, resistor-defined bias | 20 uA, 480 uA with gain; 192-fin steering switches |
| lpf | R1 = 4.7 kOhm, C1 = 50 pF, C2 = 2 pF; R1 bypassed with gain | 64-fin slvt bypass gate |
| vmon | two comparators against a ladder at 0.214 and 0.671 of vdd | 8-fin input pairs, about 5 mV hysteresis |
| ring | three stacked-pair inverters on one header, 4-bit bank a stage | 2 x 768 fins a device, header 264 fins slvt plus a 168-fin always-on leg, bank 122 to 976 fF |
| div8 | tap buffer, self-biased receiver, three TSPC stages, output gated by the receiver's edge | 64/64 tap buffer, 10 fF and 1 MOhm coupling |
| combiner | three tap buffers and the majority of symmetric NAND2 and NAND3 on vvirt | 64/64 tap buffers, 32-fin NAND2, 56/32-fin NAND3 |
| outbuf | AC-coupled self-biased inverter and a chain of two | 5/4, 14/12, 42/36 fins |

## 4 Performance

The figures below are from the sign-off benches on schematic transistor netlists. Each gives the corners it was run at; a figure that misses its limit says so.

| Quantity | tt | ss_hot | ff_cold | Run |
|----------|----|--------|---------|-----|
| Output range inside the vmon window (GHz) | 3.07 to 14.7 | 1.87 to 9.04 | 5.34 to 23.7 | ring bench |
| Least band overlap (%) | 37.1 | 18.3 | 46.8 | ring bench |
| Control window from vmon, less 10 mV (V) | 0.166 to 0.461 | 0.161 to 0.437 | 0.174 to 0.485 | ring bench |
| Kvco at the nominal band (GHz/V, ring) | -1.76 | -1.36 | -2.46 | ring bench |
| Injection strength beta | 0.294 | 0.283 | 0.286 | ring bench |
| Lock drift over the last 8 cycles (ps) | 0.012 | 0.46 | 0.010 | loop bench |
| Reference spur (dBc) | -31.3 | -27.5, misses -30 | -32.5 | loop bench |
| Output duty cycle (%) | 46.9 to 47.7 | 46.7 to 47.5 | 47.2 to 48.2 | loop bench |
| Supply power in lock (mW) | 4.23 | 2.78 | 6.33 | loop bench |
| Tracking time constant under injection (ns) | 24 | 89 | 18 | loop bench |
| PFD zero against the lock point (ps) | -5.0, misses 4 | +4.5, misses 4 | -4.9, misses 4 | offset bench |

Random jitter, lock time, the Fout/3 spur over mismatch and the logic's figures are not measured yet, because the noise model, the mismatch bench and the sequencer are not built.

## 5 Wire-load margin

The specification asks for every row to be rerun with wire loads doubled to 0.30 fF. That rerun has not been made yet; it is one variable away (`signoff run signoff/rebec.toml -D wire=0.30f`) and stands on the pending list.
