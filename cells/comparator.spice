.subckt comparator inp inn strobe dec valid vdd vss

* PREAMPLIFIER
Xtail tail strobe vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum width and long, about 15 uA
* The pair is a common-centroid quad, each side drawn as two halves in parallel (ABBA).
Xinpa dim inp tail vss sg13_lv_nmos w=3u l=2.67u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ 16 um2 in the two halves for offset, long so the tail node sits low at a 0.99 V input
Xinpb dim inp tail vss sg13_lv_nmos w=3u l=2.67u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ 16 um2 in the two halves for offset, long so the tail node sits low at a 0.99 V input
Xinna dip inn tail vss sg13_lv_nmos w=3u l=2.67u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ 16 um2 in the two halves for offset, long so the tail node sits low at a 0.99 V input
Xinnb dip inn tail vss sg13_lv_nmos w=3u l=2.67u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ 16 um2 in the two halves for offset, long so the tail node sits low at a 0.99 V input
Xdummyl vss vss vss vss sg13_lv_nmos w=3u l=2.67u as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ same size as the halves, shorted at each end of the quad
Xdummyr vss vss vss vss sg13_lv_nmos w=3u l=2.67u as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ same size as the halves, shorted at each end of the quad
Xprem dim strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ recharges DI well inside the reset
Xprep dip strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ recharges DI well inside the reset
Xcapm dim vss cap_cmim w=4.5u l=4.5u     $ 30 fF with the latch gates sets the integration time and the noise
Xcapp dip vss cap_cmim w=4.5u l=4.5u     $ 30 fF with the latch gates sets the integration time and the noise

* KICKBACK COMPENSATION
* The input pair draws charge from both inputs while the tail and DI nodes fall, and vth on its
* few pF moves far more than att. The strobe edge returns about the same charge through these.
Xkickp inp strobe cap_cmim w=2.49u l=2.49u     $ 9.3 fF centres the systematic offset over the corners
Xkickn inn strobe cap_cmim w=2.49u l=2.49u     $ 9.3 fF centres the systematic offset over the corners

* LATCH
Xsupp supp dim vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ long for matching, fires about 0.65 V below vdd
Xsupn supn dip vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ long for matching, fires about 0.65 V below vdd
Xlatpp outp outn supp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ beyond minimum length for matching
Xlatpn outn outp supn vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ beyond minimum length for matching
Xlatnp outp outn vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ beyond minimum length for matching
Xlatnn outn outp vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ beyond minimum length for matching
Xrstp outp dim vss vss sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ weak, so the latch fires early
Xrstn outn dip vss vss sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ weak, so the latch fires early

* SR LATCH AND VALID
Xbufp setb outp vdd vss sg13g2_inv_1     $ smallest cells, equal loads on both latch outputs
Xbufn rstb outn vdd vss sg13g2_inv_1     $ smallest cells, equal loads on both latch outputs
Xsetp dec setb decb vdd vss sg13g2_nand2_1     $ smallest cells, each output drives one buffer
Xsetn decb rstb dec vdd vss sg13g2_nand2_1     $ smallest cells, each output drives one buffer
Xvalid valid setb rstb vdd vss sg13g2_xor2_1     $ smallest cells, each output drives one buffer
.ends comparator
