* -----------------------------------------------------------------------------
* sense_pair.spice   match-line sense for two adjacent lines
* -----------------------------------------------------------------------------

.subckt sense_pair ml0 ml1 vref sae capture clamp match0 match1 vvdd vdd vss

* capture inversion
xcapp    capn    capture vvdd    vvdd sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u
xcapn    capn    capture vss     vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=0.4080p as=0.4080p pd=3.08u ps=3.08u  $ capn must fall before the first latch output at ss, or the set and reset gates wait on it

* =============================================================================
* line 0
* =============================================================================

* precharge and keeper
xpre0    ml0     pren0   vvdd    vvdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.2040p as=0.2040p pd=1.88u ps=1.88u  $ full restore well inside 1.7 ns at ss
xkeep0a  km0     vss     vvdd    vvdd sg13_lv_pmos w=0.15u l=1.00u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u  $ two in series halve the current that a discharged line draws
xkeep0b  ml0     vss     km0     vvdd sg13_lv_pmos w=0.15u l=1.00u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u

* ratioed triode pair
xw1_0    sa0     ml0     vss     vss  sg13_lv_nmos w=1.76u l=0.40u ng=1 ad=0.5984p as=0.5984p pd=4.20u ps=4.20u  $ W1, W*L of 0.7 um2 for offset
xw2_0    sb0     vref    vss     vss  sg13_lv_nmos w=1.32u l=0.40u ng=1 ad=0.4488p as=0.4488p pd=3.32u ps=3.32u  $ W2/W1 = 0.75 centres the trip between a slow one-bit mismatch and a match

* regenerative latch
xena0    la0     sae     sa0     vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.5100p as=0.5100p pd=3.68u ps=3.68u  $ small against the triode resistance
xenb0    lb0     sae     sb0     vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.5100p as=0.5100p pd=3.68u ps=3.68u
xna0     outb0   out0    la0     vss  sg13_lv_nmos w=1.80u l=0.40u ng=1 ad=0.6120p as=0.6120p pd=4.28u ps=4.28u  $ L 0.40 for its lower Vt at ss, -40 C, and wide to regenerate from the 0.5 V stall
xnb0     out0    outb0   lb0     vss  sg13_lv_nmos w=1.80u l=0.40u ng=1 ad=0.6120p as=0.6120p pd=4.28u ps=4.28u
xpa0     outb0   out0    vvdd    vvdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.4080p as=0.4080p pd=3.08u ps=3.08u  $ near Vt at the stall, where its width sets the latch current
xpb0     out0    outb0   vvdd    vvdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.4080p as=0.4080p pd=3.08u ps=3.08u
xra0     outb0   sae     vvdd    vvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xrb0     out0    sae     vvdd    vvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u

* completion and precharge gate
xdpa0    done0   out0    vvdd    vvdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.4080p as=0.4080p pd=3.08u ps=3.08u  $ done drives the pren NAND and its wire
xdpb0    done0   outb0   vvdd    vvdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.4080p as=0.4080p pd=3.08u ps=3.08u
xdna0    done0   out0    dm0     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xdnb0    dm0     outb0   vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xppa0    pren0   done0   vvdd    vvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xppb0    pren0   sae     vvdd    vvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xpna0    pren0   done0   pm0     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xpnb0    pm0     sae     vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u

* set and reset while capture is high
xspa0    sm0     capn    vvdd    vvdd sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u  $ set and reset gates sized against the wiring of the drawn core
xspb0    set0    outb0   sm0     vvdd sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u
xsna0    set0    outb0   vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ pulls set down once the capture has ended, off the match path
xsnb0    set0    capn    vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xrpa0    rm0     capn    vvdd    vvdd sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u
xrpb0    reset0  out0    rm0     vvdd sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u
xrna0    reset0  out0    vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xrnb0    reset0  capn    vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u

* output latch, cleared by clamp
xqpa0    qm0     clamp   vvdd    vvdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.2040p as=0.2040p pd=1.88u ps=1.88u  $ q rises after qb has fallen, off the match path
xqpb0    qn0     reset0  qm0     vvdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.2040p as=0.2040p pd=1.88u ps=1.88u
xqpc0    q0      qb0     qn0     vvdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.2040p as=0.2040p pd=1.88u ps=1.88u
xqna0    q0      clamp   vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xqnb0    q0      reset0  vss     vss  sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u
xqnc0    q0      qb0     vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ holds the latch, off the match path
xbpa0    bm0     set0    vvdd    vvdd sg13_lv_pmos w=2.00u l=0.13u ng=1 ad=0.6800p as=0.6800p pd=4.68u ps=4.68u  $ a falling match waits on this stack
xbpb0    qb0     q0      bm0     vvdd sg13_lv_pmos w=2.00u l=0.13u ng=1 ad=0.6800p as=0.6800p pd=4.68u ps=4.68u
xbna0    qb0     set0    vss     vss  sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u
xbnb0    qb0     q0      vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u

* output gate on vdd
xopa0    om0     clamp   vdd     vdd  sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.0200p as=1.0200p pd=6.68u ps=6.68u  $ clamp device at the rail, off in sleep
xopb0    match0  qb0     om0     vdd  sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.0200p as=1.0200p pd=6.68u ps=6.68u  $ rising match at ss is the last output to settle
xona0    match0  qb0     vss     vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.3400p as=0.3400p pd=2.68u ps=2.68u  $ falling match into a gate and 10 fF
xonb0    match0  clamp   vss     vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.3400p as=0.3400p pd=2.68u ps=2.68u

* =============================================================================
* line 1
* =============================================================================

* precharge and keeper
xpre1    ml1     pren1   vvdd    vvdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.2040p as=0.2040p pd=1.88u ps=1.88u  $ full restore well inside 1.7 ns at ss
xkeep1a  km1     vss     vvdd    vvdd sg13_lv_pmos w=0.15u l=1.00u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u  $ two in series halve the current that a discharged line draws
xkeep1b  ml1     vss     km1     vvdd sg13_lv_pmos w=0.15u l=1.00u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u

* ratioed triode pair
xw1_1    sa1     ml1     vss     vss  sg13_lv_nmos w=1.76u l=0.40u ng=1 ad=0.5984p as=0.5984p pd=4.20u ps=4.20u  $ W1, W*L of 0.7 um2 for offset
xw2_1    sb1     vref    vss     vss  sg13_lv_nmos w=1.32u l=0.40u ng=1 ad=0.4488p as=0.4488p pd=3.32u ps=3.32u  $ W2/W1 = 0.75 centres the trip between a slow one-bit mismatch and a match

* regenerative latch
xena1    la1     sae     sa1     vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.5100p as=0.5100p pd=3.68u ps=3.68u  $ small against the triode resistance
xenb1    lb1     sae     sb1     vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.5100p as=0.5100p pd=3.68u ps=3.68u
xna1     outb1   out1    la1     vss  sg13_lv_nmos w=1.80u l=0.40u ng=1 ad=0.6120p as=0.6120p pd=4.28u ps=4.28u  $ L 0.40 for its lower Vt at ss, -40 C, and wide to regenerate from the 0.5 V stall
xnb1     out1    outb1   lb1     vss  sg13_lv_nmos w=1.80u l=0.40u ng=1 ad=0.6120p as=0.6120p pd=4.28u ps=4.28u
xpa1     outb1   out1    vvdd    vvdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.4080p as=0.4080p pd=3.08u ps=3.08u  $ near Vt at the stall, where its width sets the latch current
xpb1     out1    outb1   vvdd    vvdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.4080p as=0.4080p pd=3.08u ps=3.08u
xra1     outb1   sae     vvdd    vvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xrb1     out1    sae     vvdd    vvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u

* completion and precharge gate
xdpa1    done1   out1    vvdd    vvdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.4080p as=0.4080p pd=3.08u ps=3.08u  $ done drives the pren NAND and its wire
xdpb1    done1   outb1   vvdd    vvdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.4080p as=0.4080p pd=3.08u ps=3.08u
xdna1    done1   out1    dm1     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xdnb1    dm1     outb1   vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xppa1    pren1   done1   vvdd    vvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xppb1    pren1   sae     vvdd    vvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xpna1    pren1   done1   pm1     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xpnb1    pm1     sae     vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u

* set and reset while capture is high
xspa1    sm1     capn    vvdd    vvdd sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u  $ set and reset gates sized against the wiring of the drawn core
xspb1    set1    outb1   sm1     vvdd sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u
xsna1    set1    outb1   vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ pulls set down once the capture has ended, off the match path
xsnb1    set1    capn    vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xrpa1    rm1     capn    vvdd    vvdd sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u
xrpb1    reset1  out1    rm1     vvdd sg13_lv_pmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u
xrna1    reset1  out1    vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xrnb1    reset1  capn    vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u

* output latch, cleared by clamp
xqpa1    qm1     clamp   vvdd    vvdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.2040p as=0.2040p pd=1.88u ps=1.88u  $ q rises after qb has fallen, off the match path
xqpb1    qn1     reset1  qm1     vvdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.2040p as=0.2040p pd=1.88u ps=1.88u
xqpc1    q1      qb1     qn1     vvdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.2040p as=0.2040p pd=1.88u ps=1.88u
xqna1    q1      clamp   vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
xqnb1    q1      reset1  vss     vss  sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u
xqnc1    q1      qb1     vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ holds the latch, off the match path
xbpa1    bm1     set1    vvdd    vvdd sg13_lv_pmos w=2.00u l=0.13u ng=1 ad=0.6800p as=0.6800p pd=4.68u ps=4.68u  $ a falling match waits on this stack
xbpb1    qb1     q1      bm1     vvdd sg13_lv_pmos w=2.00u l=0.13u ng=1 ad=0.6800p as=0.6800p pd=4.68u ps=4.68u
xbna1    qb1     set1    vss     vss  sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.3060p as=0.3060p pd=2.48u ps=2.48u
xbnb1    qb1     q1      vss     vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u

* output gate on vdd
xopa1    om1     clamp   vdd     vdd  sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.0200p as=1.0200p pd=6.68u ps=6.68u  $ clamp device at the rail, off in sleep
xopb1    match1  qb1     om1     vdd  sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.0200p as=1.0200p pd=6.68u ps=6.68u  $ rising match at ss is the last output to settle
xona1    match1  qb1     vss     vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.3400p as=0.3400p pd=2.68u ps=2.68u  $ falling match into a gate and 10 fF
xonb1    match1  clamp   vss     vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.3400p as=0.3400p pd=2.68u ps=2.68u

.ends sense_pair
