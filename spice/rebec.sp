* ==============================================================================
* rebec.sp  Rebec clock multiplier top level
* ==============================================================================

.subckt rebec ref_in band0 band1 band2 band3 inj_en hold gain
+ clk_out clk_ref clk_div vlow vhigh vdd vss

* reference and injection
Xrefbuf   ref_in ref_pfd ref_inj clk_ref vdd vss              refbuf
Xreprail  vvirt vrep vdd vss                                  reprail
Xpulser   ref_inj inj_en band0 band1 band2 band3 vrep inj
+         vdd vss                                             pulser

* tracking loop
Xpfd      ref_pfd div vrep up upb dn dnb vdd vss              pfd
Xcp       up upb dn dnb hold gain inj_en vctrl vdd vss        cp
Xlpf      vctrl gain inj_en hold vdd vss                      lpf
Xvmon     vctrl vlow vhigh vdd vss                            vmon

* oscillator and divider
Xring     vctrl band0 band1 band2 band3 inj p0 p1 p2 vvirt
+         vdd vss                                             ring
Xdiv8     p0 vvirt div clk_div vdd vss                        div8

* output path
Xcombiner p0 p1 p2 vvirt comb vdd vss                         combiner
Xoutbuf   comb clk_out vdd vss                                outbuf

* wire load of the nets between blocks
Cw_ref_pfd ref_pfd vss {cwire}
Cw_ref_inj ref_inj vss {cwire}
Cw_inj     inj     vss {cwire}
Cw_div     div     vss {cwire}
Cw_up      up      vss {cwire}
Cw_upb     upb     vss {cwire}
Cw_dn      dn      vss {cwire}
Cw_dnb     dnb     vss {cwire}
Cw_vctrl   vctrl   vss {cwire}
Cw_p0      p0      vss {cwire}
Cw_p1      p1      vss {cwire}
Cw_p2      p2      vss {cwire}
Cw_vvirt   vvirt   vss {cwire}
Cw_vrep    vrep    vss {cwire}
Cw_comb    comb    vss {cwire}

.ends rebec
