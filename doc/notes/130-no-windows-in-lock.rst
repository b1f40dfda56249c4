No lock windows after lock
==========================

In the first run of the logic bench, lock held through a stopped divider, a divider at half rate,
an illegal phase code and a bank jump out of reach, and 19 checks failed in 6 cases. The window
that completed the lock test did not start the next window, because the start condition excluded
the window that made lock. In lock the monitor therefore never measured again, and neither the fb
count test nor the drift sum could act.

A window is now started on the end of every lock window in the acquisition, including the one that
makes lock, so the windows run back to back from the acquisition into lock. All 24 cases passed
after the change.
