# Trim deck failed its operating point

With the sequencer in d_cosim, the operating point of the trim deck stopped with 'too many analog/event-driven solution alternations' around the undecided comparator.

Cause: the comparator and the latches have no unique DC state, and the event-driven bridges kept toggling while the analog solution searched.

Fix: the trim deck starts with uic and ramps the supply from zero over 1 us. The bias settles within about 2 us, inside the 32-clock reset phase of the first ramp.
