# Comparator input noise over its integration window

The comparator's input noise was first estimated with `.noise` at its balanced operating point with the clock high. At that point the latch sits at its metastable state, and the input-referred density rises to 0.5 uV/sqrt(Hz) at 10 MHz, so the result (4.3 mV rms over 1 kHz to 500 MHz at slow) says more about the linearised latch than about a decision.

Method: the `passive_ac` bench holds dp and dn 0.2 V under vdd with ideal sources while the clock is high, which is the comparator at the start of its evaluation, before the latch NMOS turn on. The noise current of the input pair into those sources, divided by the pair's transconductance, is the input noise. A clocked copy of the comparator gives the integration time t_int, from the buffered clock edge until dp has fallen 0.4 V, and the noise is integrated from 1 kHz to 1/(2 t_int), the noise bandwidth of an integration over t_int. The figure is an estimate: the noise of the regeneration phase is not included.

Failing case: with dp and dn loaded only by their devices, t_int was 0.27 ns at slow, and the noise 0.33 mV rms against the plan's 0.3 mV (schematic). At fast it was 0.52 mV with t_int = 0.14 ns.

Fix: a 41 fF MIM from each of dp and dn to vss (XCDP, XCDN) stretches the integration to 0.85 ns at slow, and the noise falls to 0.20 mV rms there (extracted comparator, `signoff sim signoff/nilsa.toml passive_ac --corner slow`). The resolve time at 1 mV rose from 3.0 to 3.6 ns at slow, against 100 ns. The row `comparator_noise` holds the figure at slow, where the plan sets the bound.
