# Blocks bench lost the pulse on a band step at ss_hot

In the first CI rehearsal (commit c4bfaf4) the blocks bench at ss_hot stepped the band code while the ring ran, and
its survey saw no LO0 edge on band 42, so every blocks row at that corner went unmeasured. A bank unit switched onto
crit while the pulse runs can lose or add a pulse (review finding G6). The bench's ring runs now hold idle, change the
band, release and fire again at every band change, and the noise budget finds its band with the same restarting ring
runs. In the second rehearsal (commit 55cb28a) the blocks bench measured every row at ss_hot.
