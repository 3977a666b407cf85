# Right-sign check read against the fire kick

With the presets from settled ring reads and vtune from the whole-IP open runs, the first loop bench runs closed the
loop at 39 ns and met the model's lock, the cycle counts and the controller's hold at tt and ss_hot, but missed the
right-sign check (loop bench at tt and ss_hot, schematic, on e713373 with these changes). At ss_hot the transistor
errors ran 20.4 to -7.8 ps against a settled model error of -7.9 ps, yet vtune read 0.168 mV lower at the end than
over the 2 ns before close. That baseline still held the fire kick's tail, 0.16 mV above the preset at ss_hot and
0.31 mV at tt, so a loop that settles within the ten cycles reads the wrong sign. The loop now closes a reference
cycle later, at 59 ns, where the 12 ns decay leaves about 0.06 mV at tt (estimated, not measured); the start-error
window, the ten cycles and the check are unchanged. No run has yet reached the check with the later close.
