Reset gate loaded up and down unequally
=======================================

The reset gate first had one two-high NMOS stack with up on top. At zero phase offset the down
pulse came out 6 ps to 8 ps wider than the up pulse in a scratch transient at the slow corner,
because the two inputs drove different positions of the stack. The gate now has two stacks in
parallel with the inputs in swapped order, and both pulses measure the same width in the same run.
