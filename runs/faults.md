# Planted faults checked outside CI

## Input isolation enable inverted

`tests/faults/tie_enable_inverted.patch` is a release-only fault
(`release = true` in `signoff/oromixedloop.toml`), because its row needs a
self-test run on transistors at every corner. It swaps test_mode and its
inverse on the gates of the first integrator's input switches, so in test mode
the series switches close and the ties of the Rs ends and the virtual-ground
keepers open. It was applied to a copy of commit cc7e73f and the self-test
bench was run at tt with its defaults, 500 Ohm a leg at 0.6 V
(`signoff sim signoff/oromixedloop.toml selftest --corner tt --at rsource=500
--at vicm=0.6`, 780 s of CPU). The frame decoded to count 129 with pass 0,
outside the window 152 to 168, so `selftest_count` catches it there. The
other corners were not run. The pins then reach the integrator, and their
-0.25 of full scale offsets the +0.25 of the test unit, which would give about
128 at any corner.
