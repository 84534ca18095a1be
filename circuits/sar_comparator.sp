* ----------------------------------------------------------------------
* sar_comparator.sp    SAR preamplifier, double-tail latch and SR output
* ----------------------------------------------------------------------

* Fingered devices carry totals: as = ad = W x 0.34u and
* ps = pd = ng x 2 x (W/ng + 0.34u), one drain and one source per finger.

.subckt sar_comparator top_p top_n clk en outp outn ready ibias VDD VSS

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

* The mirror stays on through track and only the tail is switched,
* because the 72u tail gate would take about 20 ns to charge from 10 uA.
XMN1  ibias ibias VSS   VSS sg13_lv_nmos w=1u  l=4u   ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ long, so Vgs is near the Vds of XMN2
XMN2  pbias ibias VSS   VSS sg13_lv_nmos w=1u  l=4u   ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMP1  pbias pbias VDD   VDD sg13_lv_pmos w=4u  l=0.5u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ tail unit, 2.5 uA/um

* The tail drain swings 0.4 V when the preamplifier is enabled and
* kicks pbias through Cgd.  Without decoupling the first decision saw
* 11% more tail current than the last, and with it 7%.
XC1   pbias VDD   cap_cmim w=36u l=36u                                                                 $ 2 pF

* ----------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------

* tail and enable
XMP2  tail  pbias VDD   VDD sg13_lv_pmos w=72u l=0.5u ng=18 as=24.5p  ad=24.5p  ps=156u   pd=156u   $ 18 units, 180 uA; Vsd 0.3 V at ss_cold
XMP3  src   en_b  tail  VDD sg13_lv_pmos w=48u l=0.13u ng=8 as=16.3p  ad=16.3p  ps=101u   pd=101u    $ about 30 mV drop at 180 uA
XMP4  en_b  en    VDD   VDD sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMN3  en_b  en    VSS   VSS sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* input pair
* Bulk on the common source removes body effect, which keeps the tail
* out of triode with the gates at VTOP and 1.08 V.
XMP5  pre_n top_p src   src sg13_lv_pmos w=64u l=0.3u ng=8  as=21.8p  ad=21.8p  ps=133u   pd=133u   $ 0.5 mV sigma Vt each; gm/Id 15
XMP6  pre_p top_n src   src sg13_lv_pmos w=64u l=0.3u ng=8  as=21.8p  ad=21.8p  ps=133u   pd=133u

* loads
XR1   pre_n VSS   VSS   rppd w=1u l=14u b=0   $ 3.7k: 0.33 V common mode, gain 4.4 at tt
XR2   pre_p VSS   VSS   rppd w=1u l=14u b=0

* ----------------------------------------------------------------------
* Double-tail latch
* ----------------------------------------------------------------------

* A single-stack StrongARM with PMOS inputs took 0.95 ns at ss_cold,
* because its outputs regenerate from VSS and wait for an NMOS threshold
* at 1.08 V.  Here the second stage starts at VDD with its NMOS fully on.

* clock inverter
XMP7  clk_b clk   VDD   VDD sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMN4  clk_b clk   VSS   VSS sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* first stage, integrating from VSS
* A lower preamplifier output draws more current, so pre_n low (top_p
* above top_n) raises int_p first and latch_p falls.
XINT  pre_n pre_p int_p int_n clk_b VDD sar_integrator
XMN7  int_p clk_b VSS   VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMN8  int_n clk_b VSS   VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* second stage, held at VDD until int rises
* The NMOS feet are gated by int, not by the clock.  A clocked tail let
* the second stage regenerate on its own mismatch before the first stage
* had integrated, which gave 17 mV of offset sigma at the top plates.
XMN19 foot_p  int_p   VSS    VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN23 foot_n  int_n   VSS    VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN5  latch_p latch_n foot_p VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN6  latch_n latch_p foot_n VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP11 latch_p latch_n VDD    VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP12 latch_n latch_p VDD    VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP21 latch_p int_p   VDD    VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP22 latch_n int_n   VDD    VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch inverters
XMP13 dec_p   latch_p VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN11 dec_p   latch_p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP14 dec_n   latch_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN12 dec_n   latch_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP23 set_b   dec_p   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN20 set_b   dec_p   VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP24 reset_b dec_n   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN21 reset_b dec_n   VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ready, OR of the two decisions
XMP15 ready set_b   VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP16 ready reset_b VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN13 ready set_b   rdy_s VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN14 rdy_s reset_b VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SR latch, NAND pair
XMP17 outp set_b   VDD    VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP18 outp outn    VDD    VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN15 outp set_b   outp_s VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN16 outp_s outn  VSS    VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP19 outn reset_b VDD    VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP20 outn outp    VDD    VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN17 outn reset_b outn_s VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN18 outn_s outp  VSS    VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends sar_comparator

* ----------------------------------------------------------------------
* Latch first stage
* ----------------------------------------------------------------------

* Its own subcircuit, so that the noise bench analyses these very devices.
.subckt sar_integrator gate_a gate_b drain_a drain_b clk_b VDD
XMP8  ltail   clk_b  VDD   VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p  ad=5.44p  ps=34.7u  pd=34.7u
XMP9  drain_a gate_a ltail VDD sg13_lv_pmos w=12u l=0.2u  ng=3 as=4.08p  ad=4.08p  ps=26.0u  pd=26.0u   $ 1.4 mV sigma Vt each, over the preamp gain
XMP10 drain_b gate_b ltail VDD sg13_lv_pmos w=12u l=0.2u  ng=3 as=4.08p  ad=4.08p  ps=26.0u  pd=26.0u
.ends sar_integrator
