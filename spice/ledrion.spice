* Ledrion channel: CSA, CR pole-zero stage, two Sallen-Key stages, output buffer

* every feedback loop brought out, for the stability benches
.subckt ledrion_loops in range trim2 trim1 trim0 vref vrefs vgf ibias vdda vssa
+ csa_out csa_fb pz_out pz_fb sk1_out sk1_fb sk2_out sk2_fb buf_out buf_fb ref_out ref_fb
* Mf and its copies sit on vgf_hold, the shared pin's replica voltage behind 800 kohm and 50 pF,
* so that their gate charge neither moves the pin nor flows into vref
xbias ibias vref vgf itail isink icn icp ibn_pz ibn_sk1 ibn_sk2 ibn_buf vdda vssa vgf_hold ibn_ref bias
xctl range trim2 trim1 trim0 sel800 sel800_b t2 t2_b t1 t1_b t0 t0_b vdda vssa ctl

* charge-sensitive amplifier
xcore in vref vgf_hold vbnc vbpc csa_out csa_fb tail f1 f2 o2 p1 p2 vdda vssa csa_core
xload itail isink icn icp tail f1 f2 o2 p1 p2 vbnc vbpc vdda vssa csa_load

* shaper: its returns (Rd and the dividers of the gain-of-2.5 stage and the buffer) go to
* vrefs_int, a follower of the vrefs pin, so that neither vref, the CSA's reference, nor
* the shared vrefs pin carries signal current; each stage hangs on the feedback side of
* the previous loop's break, so that a stability bench opens one loop at a time
xref vrefs ibn_ref ref_out ref_fb vdda vssa ref_buf
xpz csa_fb pz_out pz_fb ref_fb vgf_hold sel800 sel800_b ibn_pz vdda vssa cr_pz
xsk1 pz_fb sk1_out sk1_fb sel800 sel800_b t0 t0_b t1 t1_b t2 t2_b ibn_sk1 vdda vssa sallen_key
xsk2 sk1_fb sk2_out sk2_fb sel800 sel800_b t0 t0_b t1 t1_b t2 t2_b ibn_sk2 vdda vssa sallen_key
xbuf sk2_fb buf_out buf_fb ref_fb sel800 sel800_b t0 t0_b t1 t1_b t2 t2_b ibn_buf vdda vssa out_buf
.ends

* the channel, every loop closed
.subckt ledrion in out range trim2 trim1 trim0 vref vrefs vgf ibias vdda vssa
xloops in range trim2 trim1 trim0 vref vrefs vgf ibias vdda vssa
+ csa csa pz pz sk1 sk1 sk2 sk2 out out vrefs_int vrefs_int ledrion_loops
.ends
