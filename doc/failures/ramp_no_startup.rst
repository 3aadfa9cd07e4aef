======================================
No start-up on a supply ramp
======================================

With the start-up node ``nsb`` preset high only while ``en_on`` is low, the ramp bench failed at slow_cold and typical. With ``en`` tied to the ramping supply, ``en_on`` follows vdd from the start, the preset never acts, ``nsb`` stays at vss and neither core leaves its zero-current state.

A first fix replaced the preset by a ratio of a pfet copy and an nfet copy of the core current, held low by the leakage of an lvt nfet while the core is dead. It started at fast_hot only, because the dead core is a low-current state rather than a zero-current one, and the copies keep their ratio in it. Raising the leakage device started typical but not slow_cold, and slowed wake-up at slow_cold to 330 us.

The fix that was kept restores the preset and adds a MIM capacitor of 20 by 20 um from vdd to ``nsb``. A supply ramp lifts ``nsb`` through it, the kick fires, and the sense nfet pulls ``nsb`` back once the core runs. The ramp bench then settled within 23 us of the ramp end at every corner. A ramp much slower than the specified 1 ms lifts ``nsb`` less and was not simulated.
