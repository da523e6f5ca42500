* dac2: both CDAC halves with their switches
.subckt dac2 VDDA VSSA VINP VINN VREF VCM PD SAMP ST DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DPD
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 TOPP TOPN LP LN

* bottom-plate phases for the 24 plate switches
xph VDDA VSSA SAMP tn tp en enb bpph

* P half: MSB side and BS sample VINP; LSB side and BD sample VSSA
xcdp TOPP LP bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd bps VSSA cdac
xsp9 VDDA VSSA VINP VREF bp9 DP9 tn tp en enb bpsw
xsp8 VDDA VSSA VINP VREF bp8 DP8 tn tp en enb bpsw
xsp7 VDDA VSSA VINP VREF bp7 DP7 tn tp en enb bpsw
xsp6 VDDA VSSA VINP VREF bp6 DP6 tn tp en enb bpsw
xsp5 VDDA VSSA VINP VREF bp5 DP5 tn tp en enb bpsw
xsps VDDA VSSA VINP VREF bps VSSA tn tp en enb bpsw
xsp4 VDDA VSSA VSSA VREF bp4 DP4 tn tp en enb bpsw
xsp3 VDDA VSSA VSSA VREF bp3 DP3 tn tp en enb bpsw
xsp2 VDDA VSSA VSSA VREF bp2 DP2 tn tp en enb bpsw
xsp1 VDDA VSSA VSSA VREF bp1 DP1 tn tp en enb bpsw
xsp0 VDDA VSSA VSSA VREF bp0 DP0 tn tp en enb bpsw
xspd VDDA VSSA VSSA VREF bpd DPD tn tp en enb bpsw

* N half: the same, but BD on VREF after the track, so that the code boundaries fall at
* VINP - VINN = -1.2 V + code x 2.34 mV
xcdn TOPN LN bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd bns VSSA cdac
xsn9 VDDA VSSA VINN VREF bn9 DN9 tn tp en enb bpsw
xsn8 VDDA VSSA VINN VREF bn8 DN8 tn tp en enb bpsw
xsn7 VDDA VSSA VINN VREF bn7 DN7 tn tp en enb bpsw
xsn6 VDDA VSSA VINN VREF bn6 DN6 tn tp en enb bpsw
xsn5 VDDA VSSA VINN VREF bn5 DN5 tn tp en enb bpsw
xsns VDDA VSSA VINN VREF bns VSSA tn tp en enb bpsw
xsn4 VDDA VSSA VSSA VREF bn4 DN4 tn tp en enb bpsw
xsn3 VDDA VSSA VSSA VREF bn3 DN3 tn tp en enb bpsw
xsn2 VDDA VSSA VSSA VREF bn2 DN2 tn tp en enb bpsw
xsn1 VDDA VSSA VSSA VREF bn1 DN1 tn tp en enb bpsw
xsn0 VDDA VSSA VSSA VREF bn0 DN0 tn tp en enb bpsw
xsnd VDDA VSSA VSSA VREF bnd VDDA tn tp en enb bpsw

* top plates on VCM while ST is high
xtp TOPP VCM ST VSSA VDDA topsw
xtn TOPN VCM ST VSSA VDDA topsw

* L on VSSA while the plates track, on the same gate net as their sampling gates, so that L is
* held as its plates fall to VSSA; 8/0.15 lvt (~150 ohm) keeps the dip of L under about 0.15 V
* (dc at tt); L lets go with TN, after TOP has floated at the ST fall
xmlp LP tn VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 m=1
xmln LN tn VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 m=1
* half-size dummies on TP against the switch's charge on L
xmdp LP tp LP VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xmdn LN tp LN VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
* L on VSSA asleep, where VREFBUF falls under the N plates
xlpd LP VSSA PD VSSA VDDA topsw
xlnd LN VSSA PD VSSA VDDA topsw
.ends dac2
