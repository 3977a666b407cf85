# Fine tune acted above 0.9 V only

The tuning bench run at tt with the regular-threshold tune device (schematic) gave a reach of only 1.0 to 2.0% from
0.9 V down to 0.5 V on every band, against 8 to 21% up to 1.3 V. At 0.9 V the device, whose source sits on the foot,
was barely on, so lowering vtune had almost nothing left to remove.

The tune device is now low-threshold, and a PMOS gated by vtune opposes the evaluation, most strongly at low vtune.
In schematic ring runs band 10 at tt moved by -8.0% and +15.3% with a 1 um PMOS, and band 0 at ss_hot by -5.8% and
+8.4% with 1.3 um; the PMOS is now 2 um. The tuning bench figures for the final gate are in the padpulsering guide, section Pulse ring.
