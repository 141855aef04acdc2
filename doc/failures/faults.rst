Fault entries: failures
=======================

Stale fault patch after the top level's new pin
-----------------------------------------------

The clean-clone run of .ci/run at commit 68d1826 failed because the crossed UP/DN fault's patch held
the PFD line of the top level as it was before the clock path's supply pin, so patch refused it and
the fault could not run. The patch was made again from the present top level, and
tests/test_fault_patches.py now checks that every fault patch applies to the tree.
