# Pump bench: dc sweep and operating points in the pump's mirrors

## 1. Failure

The first form of the pump bench swept vctl with `dc` over four copies of the pump, one for each state of the detector's switches. Fifteen points of one band took 93 s and 65,630 Newton iterations at tt 27 C 1.8 V, so the eight bands at 5 mV steps would have needed about two hours a corner. With the dc iteration limit raised and gmin and source stepping turned off, ngspice fell back on transient operating points and stopped at 0.74 V with "Transient op failed, timestep too small". A loop of operating points was no faster (4.6 s a point).

The trim currents came from operating points at the preset. At tt in band 7, code −32 gave −60.8 nA while code +31 gave +145.7 nA, and the sink mirror's gate (trim_n3) sat at 0.380 V against 0.417 V for code +31. A single copy of the pump at the same point gave −164.7 nA and 0.417 V. A first operating point of the same deck also gave an up current of 17.5 uA, where the other runs gave 15.1 uA.

## 2. Cause

Newton needs a few hundred iterations a point around the sink's copy branch, where the PMOS cascode xcopy_cas drives the cascoded NMOS diode. The four devices of that loop alone, with fixed gate voltages, show it (380 iterations for one operating point), and it goes away when the cascode is narrowed to 50 um, which raises xcopy_out's drain by about 60 mV. Neither the solver (KLU or sparse) nor gmin, abstol, vntol or reltol changes it. With such slow convergence an operating point can also meet its tolerances far from the solution, and the weak-inversion nodes of the trim DAC, which carry a few nanoamperes, are the first to show it.

## 3. Fix

The circuit was not changed. vctl steps through a staircase in one transient run a band, 20 mV a level, each held for 2 us after a 0.2 us ramp, and every figure is read at the end of its level. The trim currents come from a 2 us transient at the preset for each code. The bench fails when an up or down current moves by more than 0.05%, vbuf by more than 0.1 mV or a trim current by more than 1% over the last 0.5 us.

## 4. Runs

All runs are on the schematic at tt 27 C 1.8 V, with scratch decks written from the bench's own deck. In band 0 the staircase gave 25.1441 uA up, 25.2821 uA down and vbuf 0.899453 V at vctl = 0.9 V, against 25.1436 uA, 25.2816 uA and 0.899453 V from a loop of operating points with gmin stepping. In band 7 the transient trim currents are −164.8 nA and +145.7 nA, the same as the bench's run below. The whole bench now takes 212 s of CPU at tt, 84 s at ss 125 C 1.71 V and 187 s at ff −40 C 1.89 V (cpu_s of one `signoff sim signoff/presample_clock.toml pump` run at the three corners).
