# Wider tune path raised Kv/f past the plan

With the tune path at 2.5 um and a 3 um opposing PMOS, as the runs on the scaled extraction proposed, the tuning
bench at ss_hot met every row (top 898.9 MHz, least reach 9.8%) but gave Kv/f of 0.53, 0.51 and 0.39 per volt at the
bands nearest 400, 500 and 650 MHz, over the 0.15 to 0.45 of the architecture (tuning bench at ss_hot, schematic).
The wider path bought no speed at the top, where band 0 at 1.3 V ran at 903.9 MHz with it and 904.5 MHz with a 1.7 um
path (ring runs on the ratio bench's deck, schematic). The tune path went back to 1.7 um with a 2 um opposing PMOS,
which gave 0.38, 0.35 and 0.27 per volt at ss_hot with a least reach of 8.1% (tuning bench at ss_hot).
