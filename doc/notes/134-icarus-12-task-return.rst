Return from a task in Icarus 12
===============================

The bench compiled in Icarus 13.0 but not in Icarus 12.0, the version that Debian installs, which
stopped with 'Cannot "return" from tasks'. The lock task now puts its checks after a lock inside
an if block, and the bench and the reset test run in both versions with the same figures.
