# CI failed on an open sign-off

The test target accepted the sign-off only when its last line was exactly `SIGNOFF OPEN` or `SIGNOFF PASS`. The
command writes the verdict and then a summary on the same line (`SIGNOFF OPEN padpulsering (not signed off): ...`),
so every open run failed CI after the whole run, with exit code 2 from make.

Fix: the Makefile now accepts a last line that starts with `SIGNOFF PASS` or `SIGNOFF OPEN` followed by a space or
the line's end, and still needs the command's exit code 0. `SIGNOFF PARTIAL`, `FAIL` and `ERROR` fail the target.
