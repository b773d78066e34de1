# dco bench over its 30 minutes at tt

The first run of the dco bench at tt stopped at signoff's 30 minute limit after 58 of the
64 sweep runs. Each time point took 16 to 17 Newton iterations: the kit devices do not
settle their currents to the default 1 pA tolerance.

The decks now set abstol to 1 nA, which brings the iterations to about 3.3 a time point
and moves the frequency by 65 ppm (band 20, tt). The whole bench takes 6.5 to 10 minutes
a corner on a loaded machine.
