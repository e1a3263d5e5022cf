* distia top level

* Photocurrent front end. IN is the photodiode cathode, OUT drives up to 2 pF.
* SETTLE high bypasses the bias filters, boosts the servo and puts the
* pseudo-resistor in its fast mode. PD high stops every bias current and pulls
* AO and OUT to VSS.
* The leaf cells come from their xschem schematics. The capacitors named cw_*
* are estimated wire loads of the undrawn floorplan and belong to this level
* only, so the leaf netlists stay comparable with a layout.

.subckt distia VDD VSS IN OUT SETTLE PD

* Bias
xbias VDD VSS VBN VBP OFF ON bias_gm
xinbias VDD VSS VBN VBP IN VCG VRD REPLICA REPLICA BYPASS OFF ON inbias

* Input stage
xcg VDD VSS IN VCG VRD VBN D DL DLR cgstage

* Capacitive gain stage
xota VDD VSS DL FB AO VBN STAGE1 ota
xcap VDD VSS AO FB capfb
xpseudo VDD VSS VBP AO FB DLR FAST ON OFF pseudores

* Control inputs: SETTLE for the fast mode, PD for power-down
xsettle VDD VSS SETTLE PD FAST BYPASS ON OFF STAGE1 VBP settle

* Output buffer
xbuf VDD VSS AO OUT VBN OFF buffer

* Wire loads between blocks: bias lines run across the block, signal nets are
* short. The drawn blocks (cgstage, ota, capfb) bring their own wiring from
* extraction, so D, which lies wholly inside cgstage, has no load here.
cw_vbn VBN VSS 20f
cw_vbp VBP VDD 10f
cw_vcg VCG VSS 5f
cw_vrd VRD VDD 5f
cw_in IN VSS 10f
cw_dl DL VSS 5f
cw_dlr DLR VSS 5f
cw_fb FB VSS 10f
cw_ao AO VSS 8f
cw_out OUT VSS 10f

* Control wire loads: FAST runs to the stack, BYPASS to the filters, OFF and ON
* to the power-down switches, STAGE1 from the OTA to its power-down pull-up
cw_settle SETTLE VSS 5f
cw_pd PD VSS 5f
cw_off OFF VSS 20f
cw_on ON VSS 10f
cw_fast FAST VSS 20f
cw_bypass BYPASS VSS 10f
cw_stage1 STAGE1 VSS 3f

.ends distia
