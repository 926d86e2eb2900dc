# Tester demonstration deck

`benches/tester_demo.sp` runs the van der Pol model with the counter in d_cosim (see the
production test document). Three things went wrong on the way.

## Pin load from the kit

The first deck copied the testmode bench's 10 fF `cparasitic` on REFCLK. The demonstration
loads no PDK, so ngspice stopped with "unknown subckt". The load does nothing for a model run and
was taken out.

## Digital events before the start time

To keep the tank file small, the first version gave `tran` a start time just before the window.
`eprvcd` then held no events before that time either, so START's rising edge was missing and the
post could not place the window. The deck now runs from time 0 and saves only v(p) and v(n).

## Stop and resume

With SCK the run lasts 5.8 us, four times longer than needed for the frequency, and the tank
file had 3 million lines. The deck stops the run 2 ns after DONE with `stop when`, writes the
tank, and resumes for the shift-out. `resume` stopped again at once until the breakpoint was
removed with `delete all` first.

## Repeated time points

With the model bench's fitted parameters, code 255 stopped in the post with "time does not
increase". ngspice had written three points at exactly 131.95 ns, a breakpoint of the digital
events, and the waveform reader takes a repeated time as a broken file. The post now reads a copy
of the file with the last point at each time (`distinct_times` in `meas/tester_demo.py`).
