# Planted faults checked outside CI

## Input-tie enable inverted

`tests/faults/tie_enable_inverted.patch` is a release-only fault
(`release = true` in `signoff/oromixedloop.toml`), because its row needs four
self-test runs on transistors. It was applied to a copy of commit 684968d with
the breakpoint clock source of `benches/loop.inc`, and the self-test bench was
run at tt (`signoff sim signoff/oromixedloop.toml selftest --corner tt`,
folder `/tmp/tiecheck/build/tie`). The frame decoded to count 130 with pass 0,
outside the window 152 to 168, so `selftest_count` catches it there. The
other three corners were not run; the open ties leave the -0.25 of full scale
on the pins against the +0.25 of the test unit, which gives about 128 at any
corner.
