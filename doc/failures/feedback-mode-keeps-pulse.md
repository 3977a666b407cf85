# Feedback mode does not stop a running pulse

In the start-up bench's restart at ss_hot, with feedback mode turned on while the ring ran band 63, the pulse kept
running through all 80 ns of feedback mode, its taps swinging 0.07 to 1.70 V (schematic, gate with the 13 um output
PMOS). The 0.42 um feedback gates cannot hold crit and out together against the output inverter, so feedback mode
only parks a ring that carries no pulse, as at power-up. The idle hold that follows it in the controller's restart
stops the pulse, and the start-up bench's longest-hold cases start there. Feedback mode alone is not a way to clear
the ring.
