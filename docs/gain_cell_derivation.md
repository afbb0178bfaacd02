# Gain cell: limits derived from the amplifier rows

Hand analysis (first order, lossless lines unless said). The arithmetic is
`onrung/sizing.py` (`python -m onrung.sizing`); `tests/test_spec.py` checks
that the cell rows of `spec/onrung.yaml` sit on the safe side of it, within 1 %.

Amplifier: n = 3 cells, Z0 = 50 Ω, VDD = 1.2 V, band 2–14 GHz.

## gm — transconductance floor {#gm}

A distributed amplifier whose gate and drain lines are both Z0 gives, at low
frequency, |S21| ≈ n·gm·Z0/2 (half of each cell's current goes forward, half
into the reverse drain termination). With a tapered drain line (no reverse
termination) the forward share is larger, so n·gm·Z0/2 is the safe estimate.

The amplifier row asks S21 avg ≥ 6 dB. Allowances:

* 1.5 dB average line loss (gate-line attenuation toward 14 GHz, spiral loss),
* 1.0 dB for the series source inductor (KITNOTES: ≤100 pH cost ~1 dB; it adds ≈ ωT·Ls of input resistance).

So the intrinsic gain must be 8.5 dB → |A| = 2.66 and

    gm ≥ 2·|A| / (n·Z0) = 2·2.66 / 150 = 35.5 mS.

gm is read as Re(Y21) of the cascode at 100 MHz (both ports AC-shorted by the
50 Ω ports' DC blocks and bias tees), i.e. the transconductance the drain line sees.

## Id — drain current ceiling and floor {#id}

Ceiling: 81 mW at 1.2 V is 67.5 mA in all. The enable-and-bias cell (three
mirror references, enable switch, leakage) is allowed 7.5 mA, which leaves

    Id ≤ (67.5 − 7.5) / 3 = 20 mA per cell.

Floor: P1dB ≥ 3.6 dBm into 50 Ω is 2.29 mW: a 0.48 V peak, 9.6 mA peak in the
load. In a uniform drain line half of the cells' signal current goes to the
reverse termination, so the three cells together must swing 19.2 mA peak;
a class-A cell swings at most its quiescent current:

    Id ≥ 2 · 9.6 mA / 3 = 6.4 mA per cell.

(Necessary, not sufficient: compression also comes from the drain voltage
swing against the 1.2 V supply; the amplifier's P1dB bench judges that.)

## Cin — input capacitance ceiling {#cin}

The gate line is a chain of T-sections with the cells' Cin as its shunt
capacitance. Its Bragg cutoff is fc = 1/(π·√(Lg·Cg)), and with Z0 = √(Lg/Cg),
fc = 1/(π·Z0·Cg). A cutoff of at least 20 GHz (1.4× the 14 GHz band edge, so
the gate-line attenuation at 14 GHz stays moderate) needs
Cg ≤ 1/(π·50 Ω·20 GHz) = 318 fF. Keeping 10 % of that for the section's own
wiring and pad share:

    Cin ≤ 0.9 · 318 fF = 286 fF.

Cin is read as Im(Y11)/ω at 5 GHz.

## Cout — output capacitance ceiling {#cout}

The drain line is tapered: Y0dk = Gd1 + … + Gdk (ref. 001, Eq. 3). With equal
cells Gdk = 1/(n·Z0), so the first section has Z0d1 = n·Z0 = 150 Ω, the
highest impedance of the line, and there the cutoff fc = 1/(π·Z0d1·Cd) is
lowest. For fc ≥ 20 GHz, Cd ≤ 1/(π·150 Ω·20 GHz) = 106 fF; with the same 10 %
for wiring:

    Cout ≤ 0.9 · 106 fF = 95.4 fF (95.49, rounded down).

Cout is read as Im(Y22)/ω at 5 GHz.

## How the bench biases the cell

The amplifier biases each cell from a current mirror (KITNOTES: far steadier
over Monte Carlo than a fixed gate voltage), so the bench does the same: the
replica is one instance of the cascode (a CS device and a CG device, each the
same w, l and ng as one of the cell's n_inst = 6 instances), fed with
Iref = 9 mA / 6, and drives the gate through an ideal bias tee. Cascode gate
and drain at 1.2 V. All of these values come from the spec table's
`conditions.gain_cell`.

Why a cascode replica: the first bench used a diode-connected replica (1/12 the
width, ng 2). Its Vds was its Vgs, 0.73 V, while the cell's CS device sits at
Vds = 0.41 V under the cascode; channel-length modulation and DIBL then put the
cell 12 % below its target (7.94 mA for 9 mA at tt). Matching the replica's ng
changed nothing (7.94 mA again); stacking the replica's CG device brings its CS
device to the cell's Vds and the cell to 9.12 mA (tt), 9.08-9.22 mA over the
five corners.
The replica, the current source, bias tees, DC blocks and ports live in the
bench only; the enable-and-bias cell will replace them.
