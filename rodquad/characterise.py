import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import curve_fit

from rodquad import MeasurementError, sampled
from rodquad.raw import read_vectors

CELLS = ("rq_ota", "rq_ota_wide", "rq_cmfb", "rq_bias", "rq_bq2")
NODES = {  # differential pair of each filter node, and whether transconductor 2 reads it
    "mid1": ("xdut.xbq1.midp", "xdut.xbq1.midn", False),
    "out1": ("xdut.out1p", "xdut.out1n", True),
    "mid2": ("xdut.xbq2.midp", "xdut.xbq2.midn", False),
    "out2": ("outp", "outn", True),
}

SWEEP_V = 0.5          # pair sweep reaches +-0.5 V
SWEEP_STEP_V = 0.005
REACH = 4.0            # sweep must span this many V_s
FIT_TOLERANCE = 0.02   # rms residual of the tanh fit, share of I_s
DOUBLET_TERMS = 2      # offset tanh pairs in each input of rq_ota_wide
DOUBLET_WINDOW_V = 0.1  # doublet fit window, the peak of two 200 mVpp blockers at a doublet
DOUBLET_TOLERANCE = 0.002  # rms residual of the doublet fit, share of the summed I_k
CUBIC_SWEEP_V = 0.04   # rq_ota's pairs swept over +-0.04 V for the cubic at rest
CUBIC_STEP_V = 0.001
CUBIC_ORDER = 7        # polynomial that the cubic comes from
TAIL_SWEEP_V = 0.15    # bias references swept over +-0.15 V differential
TAIL_STEP_V = 0.005
TAIL_DELTA_V = 0.02    # pair inputs held at +-delta while the references move
TAIL_WINDOW_V = 0.1    # tail fit window, the peak of 200 mVpp at the input pins
TAIL_SHARE = 0.02      # rms residual of the tail fit, share of the modulation at the window edge
TAIL_FLOOR = 3e-7      # and the sweep's own precision, share of G0
VBN_AMPLITUDE_V = 0.05  # differential peak at the input pins, as in the hd3 row
VBN_TONES = (0.025, 0.1)  # ripple read at twice these tones, as shares of the cutoff
VBN_PERIODS = 4        # periods read after two to settle
VBN_TOLERANCE = 0.15   # misfit of the lower reading against the zero and pole of the upper
POLE_LAG = 0.1         # rad, where tau is read
POLE_CHECK_LAG = 0.2   # rad, second reading of tau
POLE_TOLERANCE = 0.1
NOISE_READ = 0.1       # noise read at this share of the folding pole
FLICKER_LIMIT = 0.1    # flicker share of the density at the reading
NODE_READ = 1 / 6       # lower node frequency as a share of the folding pole, the other an octave up
NODE_SPREAD = 0.05     # change of C between the two node frequencies
CUTOFF_CLEARANCE = 4.0  # lower node frequency over the estimated biquad 1 cutoff
ERROR_LINE = re.compile(r"(?im)^.*(\berror\b|aborted|singular matrix|timestep too small"
                        r"|iteration limit|using klu).*$")


def _rising(v, current, what):
    """Slope at rest and largest current of a sweep, which must rise with its input."""
    near = np.argsort(np.abs(v))[:5]
    slope = np.polyfit(v[near], current[near], 1)[0]
    largest = np.max(np.abs(current))
    if not slope > 0 or not largest > 0:
        raise MeasurementError(f"{what} current does not rise with its input, so its sign is "
                               f"swapped or the {what} is dead")
    return slope, largest


# FITS
def fit_tanh(v, current, reach=REACH, tolerance=FIT_TOLERANCE):
    """I_s, V_s and the rms residual (share of I_s) of current = I_s tanh(v / V_s)."""
    v, current = sampled(v, current, least=8, what="pair sweep and current")

    slope, scale = _rising(v, current, "pair")

    # FIT, then again inside +-reach V_s
    # The tail current still creeps up with the tail voltage far out, which would pull the
    # fit away from the centre, where the filter works.
    guess = [scale, scale / slope]
    inside = np.ones(v.size, dtype=bool)
    for _ in range(2):
        if np.count_nonzero(inside) < 8:
            raise MeasurementError("too few sweep points inside the fit window")
        try:
            guess, _ = curve_fit(lambda x, a, b: a * np.tanh(x / b), v[inside], current[inside],
                                 p0=guess, maxfev=2000)
        except (RuntimeError, ValueError) as error:
            raise MeasurementError(f"tanh fit failed: {error}") from None
        amplitude, width = guess
        if not (amplitude > 0 and width > 0):
            raise MeasurementError(f"tanh fit gave I_s {amplitude:.3g} A and V_s {width:.3g} V")
        inside = np.abs(v) <= reach * width

    if min(-v.min(), v.max()) < reach * width:
        raise MeasurementError(f"sweep to +-{min(-v.min(), v.max()):.3g} V does not reach "
                               f"{reach:g} V_s ({reach * width:.3g} V)")
    error = current[inside] - amplitude * np.tanh(v[inside] / width)
    residual = float(np.sqrt(np.mean(error ** 2)) / amplitude)
    if residual > tolerance:
        raise MeasurementError(f"tanh fit residual is {residual:.2%} of I_s, "
                               f"above {tolerance:.0%}")
    return float(amplitude), float(width), residual


def _tanh_sum(v, *parameters):
    terms = np.reshape(parameters, (-1, 3))
    return sum(current * np.tanh((v - offset) / width) for current, offset, width in terms)


def fit_tanh_sum(v, current, count=DOUBLET_TERMS, window=DOUBLET_WINDOW_V,
                 tolerance=DOUBLET_TOLERANCE):
    """Terms (I_k, d_k, V_k) in rising d_k of current = sum_k I_k tanh((v - d_k) / V_k), fitted
    inside |v| <= window, and the rms residual there (share of the summed I_k).

    The window is the range that the filter drives a doublet over. In band the filter's
    HD3 comes from the doublet's small cubic at rest, which a fit that also takes in the
    plateau misplaces several times over. With the outputs held the sweep also clips once
    one side's folding node starves, so a clip inside the window fails on the residual.
    """
    v, current = sampled(v, current, least=8, what="doublet sweep and current")
    if min(-v.min(), v.max()) < window:
        raise MeasurementError(f"sweep to +-{min(-v.min(), v.max()):.3g} V does not reach the "
                               f"doublet fit window of +-{window:.3g} V")

    slope, plateau = _rising(v, current, "doublet")

    # START FROM EQUAL TERMS
    # They share the plateau, their width is near the one that the slope at rest gives, and
    # their offsets lie 0.7 of a width apart.
    width = 0.7 * plateau / slope
    offsets = (np.arange(count) - (count - 1) / 2) * 0.7 * width
    guess = np.ravel([(plateau / count, offset, width) for offset in offsets])

    # FIT INSIDE THE WINDOW
    inside = np.abs(v) <= window
    if np.count_nonzero(inside) < 3 * count + 2:
        raise MeasurementError("too few sweep points inside the doublet fit window")
    try:
        found, _ = curve_fit(_tanh_sum, v[inside], current[inside], p0=guess, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"doublet fit failed: {error}") from None
    terms = np.reshape(found, (-1, 3))
    if not (np.all(terms[:, 0] > 0) and np.all(terms[:, 2] > 0)):
        raise MeasurementError("doublet fit gave a term of negative current or width: "
                               + ", ".join(f"I {i:.3g} A, d {d:.3g} V, V {w:.3g} V"
                                           for i, d, w in terms))

    error = current[inside] - _tanh_sum(v[inside], *found)
    residual = float(np.sqrt(np.mean(error ** 2)) / np.sum(terms[:, 0]))
    if residual > tolerance:
        raise MeasurementError(f"doublet fit residual is {residual:.2%} of the summed I_k "
                               f"inside +-{window:.3g} V, above {tolerance:.1%}")
    terms = terms[np.argsort(terms[:, 1])]
    return [tuple(float(value) for value in term) for term in terms], residual


def fit_cubic(v, current, order=CUBIC_ORDER):
    """c3/c1 in 1/V^2 of current = sum_k c_k v^k, a polynomial of order fitted to a sweep near
    rest, and the scale V = sqrt(-c1 / (3 c3)) of the tanh pair with that cubic.

    In band the filter drives each pair over a few mV, where the cubic at rest sets the
    third harmonic, so the pair's tanh takes the scale that gives it.
    """
    v, current = sampled(v, current, least=order + 8, what="cubic sweep and current")
    _rising(v, current, "pair")
    span = max(-v.min(), v.max())
    coefficients = np.polynomial.polynomial.polyfit(v / span, current, order)
    coefficients = coefficients / span ** np.arange(order + 1)
    ratio = float(coefficients[3] / coefficients[1])
    if not ratio < 0:
        raise MeasurementError(f"pair cubic c3/c1 is {ratio:.3g} 1/V^2, so it does not compress")
    return ratio, float(np.sqrt(-1.0 / (3.0 * ratio)))


def fit_tail_modulation(v, gain, window=TAIL_WINDOW_V, share=TAIL_SHARE, floor=TAIL_FLOOR):
    """G0, k in 1/V^2 and the rms residual (share of G0) of gain = G0 (1 + k v^2), fitted
    inside |v| <= window.

    v is the differential voltage on rq_bias's references, and gain any measure of the OTA's
    output current scale at its pair inputs' rest, such as its Gm. The residual may reach
    share of the fitted change at the window edge, or floor if that is larger.
    """
    v, gain = sampled(v, gain, least=8, what="tail sweep and gain")
    if min(-v.min(), v.max()) < window:
        raise MeasurementError(f"tail sweep to +-{min(-v.min(), v.max()):.3g} V does not reach "
                               f"the tail fit window of +-{window:.3g} V")
    inside = np.abs(v) <= window
    if np.count_nonzero(inside) < 8:
        raise MeasurementError("too few tail sweep points inside the fit window")

    basis = np.column_stack([np.ones(np.count_nonzero(inside)), v[inside] ** 2])
    (rest, curvature), *_ = np.linalg.lstsq(basis, gain[inside], rcond=None)
    if not rest > 0:
        raise MeasurementError(f"tail fit gave G0 {rest:.3g}, so the OTA is dead or swapped")
    error = gain[inside] - basis @ (rest, curvature)
    residual = float(np.sqrt(np.mean(error ** 2)) / rest)
    tolerance = max(share * abs(curvature / rest) * window ** 2, floor)
    if residual > tolerance:
        raise MeasurementError(f"tail fit residual is {residual:.2g} of G0 inside "
                               f"+-{window:.3g} V, above {tolerance:.2g}")
    return float(rest), float(curvature / rest), residual


def zero_pole(frequency, ratio, tolerance=VBN_TOLERANCE):
    """tau_z and tau_p in s of H(jw) = (1 + j w tau_z) / (1 + j w tau_p), solved from the
    higher of two readings of H and checked on the lower, whose misfit is returned.

    H is the ripple against its static value, so H(0) = 1 by construction. The zero may lie
    in either half plane, as the charge of the bias may work with the static bend or against
    it.
    """
    frequency, (ratio,) = _frequency(frequency, ratio)
    if frequency.size != 2:
        raise MeasurementError("the zero and pole need exactly two readings")
    omega = 2 * np.pi * frequency[1]
    real, imaginary = ratio[1].real, ratio[1].imag
    if imaginary == 0:
        raise MeasurementError(f"ripple at {frequency[1]:.4g} Hz has no quadrature part")
    pole = (real - 1) / (omega * imaginary)
    zero = imaginary / omega + real * pole
    if not pole > 0:
        raise MeasurementError(f"ripple reads a zero of {zero:.3g} s and a pole of {pole:.3g} s, "
                               f"which is not a stable pole")
    model = (1 + 2j * np.pi * frequency[0] * zero) / (1 + 2j * np.pi * frequency[0] * pole)
    misfit = float(abs(model / ratio[0] - 1))
    if misfit > tolerance:
        raise MeasurementError(f"ripple at {frequency[0]:.4g} Hz is {abs(ratio[0]):.3g} at "
                               f"{np.degrees(np.angle(ratio[0])):.1f} deg, against "
                               f"{abs(model):.3g} at {np.degrees(np.angle(model)):.1f} deg from "
                               f"the reading at {frequency[1]:.4g} Hz")
    return float(zero), float(pole), misfit


def phasor(time, wave, frequency, periods):
    """Complex amplitude Y of Re(Y exp(j 2 pi f t)) in the last whole periods of frequency.

    The wave also holds its tone at half the frequency and their harmonics, so the least
    squares fit takes in every multiple of half the frequency up to the second harmonic.
    """
    time, wave = sampled(time, wave, least=8, what="time and ripple")
    inside = time >= time[-1] - periods / frequency * (1 + 1e-9)
    if time[-1] - time[0] < periods / frequency or np.count_nonzero(inside) < 40 * periods:
        raise MeasurementError(f"ripple run does not hold {periods} periods of {frequency:.4g} Hz "
                               f"in 40 points each")
    columns = [np.ones(np.count_nonzero(inside))]
    for multiple in (0.5, 1.0, 1.5, 2.0):
        phase = 2 * np.pi * multiple * frequency * time[inside]
        columns += [np.cos(phase), np.sin(phase)]
    found, *_ = np.linalg.lstsq(np.column_stack(columns), wave[inside], rcond=None)
    return complex(found[3], -found[4])


def _frequency(frequency, *vectors):
    frequency = np.asarray(frequency)
    if np.iscomplexobj(frequency):
        frequency = frequency.real
    frequency = frequency.astype(float)
    arrays = [np.asarray(vector, dtype=complex) for vector in vectors]
    if frequency.ndim != 1 or any(array.shape != frequency.shape for array in arrays):
        raise MeasurementError("frequency and response must be equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and all(np.all(np.isfinite(a)) for a in arrays)):
        raise MeasurementError("sweep holds NaN or inf")
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    return frequency, arrays


def _at_lag(frequency, lag, target):
    above = np.nonzero(lag >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasurementError(f"phase lag never passes {target:g} rad inside the sweep")
    index = above[0]
    fraction = (target - lag[index - 1]) / (lag[index] - lag[index - 1])
    points = np.log(frequency[index - 1:index + 1])
    return float(np.exp(points[0] + fraction * (points[1] - points[0])))


def pole_time_constant(frequency, transconductance, lag=POLE_LAG, check_lag=POLE_CHECK_LAG,
                       tolerance=POLE_TOLERANCE):
    """Gm0 in S and tau in s of Gm(jw) = Gm0 / (1 + j w tau).

    Gm0 is the lowest-frequency value. tau is read from the phase lag where it
    reaches lag, and a second reading at check_lag must agree within tolerance.
    """
    frequency, (transconductance,) = _frequency(frequency, transconductance)
    start = transconductance[0]
    if not (start.real > 0 and abs(start.imag) < 0.01 * start.real):
        raise MeasurementError(f"transconductance at {frequency[0]:.3g} Hz is {start:.3g}, "
                               f"not real and positive")
    phase_lag = -np.unwrap(np.angle(transconductance / start))

    readings = []
    for target in (lag, check_lag):
        at = _at_lag(frequency, phase_lag, target)
        readings.append(np.tan(target) / (2 * np.pi * at))
    if abs(readings[1] / readings[0] - 1) > tolerance:
        raise MeasurementError(f"tau reads {readings[0]:.3g} s at {lag:g} rad and "
                               f"{readings[1]:.3g} s at {check_lag:g} rad, so the transconductance "
                               f"is not one pole there")
    return float(start.real), float(readings[0])


def output_conductance(frequency, current_p, current_n, voltage_p, voltage_n):
    """Conductance per side in S at the lowest frequency.

    The currents are those that the OTA delivers into its outputs, with the
    outputs driven to voltage_p and voltage_n.
    """
    frequency, (current_p, current_n) = _frequency(frequency, current_p, current_n)
    if voltage_p == 0 or voltage_n == 0:
        raise MeasurementError("both outputs must be driven")
    conductance = -float((current_p[0] / voltage_p + current_n[0] / voltage_n).real) / 2
    if not conductance > 0:
        raise MeasurementError(f"output conductance is {conductance:.3g} S, not positive")
    return conductance


def white_density(frequency, density, at, flicker_limit=FLICKER_LIMIT):
    """White part of a power density at frequency at.

    The flicker part is taken as 1/f from a second reading two octaves lower
    and subtracted. It must stay under flicker_limit of the reading.
    """
    frequency, (density,) = _frequency(frequency, density)
    density = density.real
    if np.any(density <= 0):
        raise MeasurementError("noise density is not positive")
    low = at / 4
    if low < frequency[0] or at > frequency[-1]:
        raise MeasurementError(f"noise sweep misses {low:.3g} to {at:.3g} Hz")
    log_frequency = np.log(frequency)
    upper = np.exp(np.interp(np.log(at), log_frequency, np.log(density)))
    lower = np.exp(np.interp(np.log(low), log_frequency, np.log(density)))
    flicker = max(lower - upper, 0.0) / 3
    if flicker > flicker_limit * upper:
        raise MeasurementError(f"flicker is {flicker / upper:.0%} of the noise at {at:.3g} Hz, "
                               f"so the white density is not reached below the pole")
    return float(upper - flicker)


def node_capacitance(frequency, admittance, self_admittance=None, spread=NODE_SPREAD):
    """Capacitance of a node from its admittance at two frequencies.

    self_admittance is the part that an OTA reading its own output adds, which
    is taken off first. The rest of the transconductance loop falls as 1/w^2,
    so the two readings are extrapolated with that law. They must agree
    within spread.
    """
    frequency, (admittance,) = _frequency(frequency, admittance)
    if frequency.size != 2:
        raise MeasurementError("node capacitance needs exactly two frequencies")
    if self_admittance is not None:
        admittance = admittance - np.asarray(self_admittance, dtype=complex)
    omega = 2 * np.pi * frequency
    readings = admittance.imag / omega
    capacitance = float((omega[1] ** 2 * readings[1] - omega[0] ** 2 * readings[0])
                        / (omega[1] ** 2 - omega[0] ** 2))
    if not capacitance > 0:
        raise MeasurementError(f"node capacitance is {capacitance:.3g} F")
    if abs(readings[1] - readings[0]) > spread * capacitance:
        raise MeasurementError(f"node reads {readings[0]:.4g} F at {frequency[0]:.4g} Hz and "
                               f"{readings[1]:.4g} F at {frequency[1]:.4g} Hz, so the "
                               f"transconductances still count")
    return capacitance


# DECKS
PREAMBLE = Template("""\
$title
.include "$header"
.include "$netlist"
$includes
.param itune=$itune

* SUPPLIES AND TUNING CURRENT
* The tuning source has a supply of its own, as in the filter benches.
Vdd vdd 0 {vdd}
Vtsup tsup 0 {vdd}
Itune tsup itune $itune
""")

OTA_DECK = Template("""\
* TUNING SOURCE IMPEDANCE, as in the filter benches, and the 0.9 V common mode
Rtune itune 0 1g
Ctune itune 0 1p
Vref vref 0 0.9
Rcm vref vcm 10k

* OTA, ITS CMFB AND THE BIAS
Xbias itune refp refn vbn vbnc vbp vbpc vdd 0 rq_bias
Xota inap inan inbp inbn outp outn cmc vbn vbnc vbp vbpc vdd 0 $cell
Xcmfb outp outn vcm vcm cmc vbn vdd 0 rq_cmfb

* BIAS REFERENCES, +-v/2 about vcm
* In the filter they are the input pins, so the tail modulation sweep drives them.
Vtail tail 0 dc 0
Erefp refp vcm tail 0 0.5
Erefn refn vcm tail 0 -0.5

* IDEAL DRIVE AND HOLD
* This bench measures one block, so ideal sources set the pair inputs about the 0.9 V
* common mode on vcm, and hold both outputs there.
Vda da 0 dc 0 ac 0
Vdb db 0 dc 0 ac 0
Einap inap vcm da 0 0.5
Einan inan vcm da 0 -0.5
Einbp inbp vcm db 0 0.5
Einbn inbn vcm db 0 -0.5
Voutp outp 0 dc 0.9 ac 0
Voutn outn 0 dc 0.9 ac 0 180

* DIFFERENTIAL OUTPUT CURRENT FOR .noise, 1 V per A
Hsensep sense sensem voutp 1
Hsensen sensem 0 voutn -1

.control
set num_threads=1
save i(voutp) i(voutn)

* PAIR SWEEPS
dc vda -$sweep $sweep $step
let ip = i(voutp)
let in = i(voutn)
write ${stem}_pair_a.raw ip in
dc vdb -$sweep $sweep $step
let ip = i(voutp)
let in = i(voutn)
write ${stem}_pair_b.raw ip in

* TRANSCONDUCTANCE OF BOTH PAIRS
alter vda acmag=1
alter vdb acmag=1
ac dec 40 1 1g
let ip = i(voutp)
let in = i(voutn)
write ${stem}_gm.raw ip in
alter vda acmag=0
alter vdb acmag=0

* OUTPUT CONDUCTANCE, outputs at +-0.5 V
alter voutp acmag=0.5
alter voutn acmag=0.5
ac dec 10 1 100
let ip = i(voutp)
let in = i(voutn)
write ${stem}_output.raw ip in
alter voutp acmag=0
alter voutn acmag=0

* NOISE OF iP - iN
* .noise finds no data once a save list is set, so everything is saved for it.
save all
noise v(sense) vda dec 40 1 1g
setplot previous
write ${stem}_noise.raw onoise_spectrum

* The cubic and the tails move the currents by parts in 1e5 to 1e4, so the tolerances
* tighten for them alone.
option reltol=1e-7 vntol=1e-10 abstol=1e-16
save i(voutp) i(voutn)

* PAIR SWEEPS NEAR REST, for the cubic
dc vda -$cubic $cubic $cubicstep
let ip = i(voutp)
let in = i(voutn)
write ${stem}_cubic_a.raw ip in
dc vdb -$cubic $cubic $cubicstep
let ip = i(voutp)
let in = i(voutn)
write ${stem}_cubic_b.raw ip in

* TAIL MODULATION, both pairs held at +delta and then -delta
alter vda dc=$delta
alter vdb dc=$delta
dc vtail -$tail $tail $tailstep
let ip = i(voutp)
let in = i(voutn)
write ${stem}_tail_plus.raw ip in
alter vda dc=-$delta
alter vdb dc=-$delta
dc vtail -$tail $tail $tailstep
let ip = i(voutp)
let in = i(voutn)
write ${stem}_tail_minus.raw ip in
.endc
.end
""")

NODE_RUN = Template("""\
alter i${node}p acmag=1
alter i${node}n acmag=1
ac oct 1 $low $high
let vd = v($positive) - v($negative)
write ${stem}_${node}.raw vd
alter i${node}p acmag=0
alter i${node}n acmag=0
""")

FILTER_DECK = Template("""\
Vinp sinp 0 dc 0.9
Vinn sinn 0 dc 0.9

* DIFFERENTIAL INJECTION, 1 A into P and out of N
$sources
.control
set num_threads=1
save $saves
$runs.endc
.end
""")


VBN_DECK = Template("""\
.param amp=0
.param drive=0
.param tone=1k

* BIAS UNDER ITS LOAD IN THE FILTER
* rq_filter ties the bias references to its input pins, so its parts are wired here to
* drive the references and the biquads' input apart.
Rtune itune 0 1g
Ctune itune 0 1p
Vcm cm 0 0.9
Xbias itune refp refn vbn vbnc vbp vbpc vdd 0 rq_bias
Xbq1 inp inn out1p out1n vbn vbnc vbp vbpc vdd 0 rq_bq1
Xbq2 out1p out1n outp outn vbn vbnc vbp vbpc vdd 0 rq_bq2
Cwire_vbn vbn 0 30f
Cwire_vbnc vbnc 0 30f
Cwire_vbp vbp 0 30f
Cwire_vbpc vbpc 0 30f
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* REFERENCES AND BIQUAD INPUT, +-v/2 about the common mode
Vd d 0 dc 0 sin(0 {amp} {tone})
Erefp refp cm d 0 0.5
Erefn refn cm d 0 -0.5
Vs s 0 dc 0 sin(0 {drive} {tone})
Einp inp cm s 0 0.5
Einn inn cm s 0 -0.5

* The ripple on VBN is 0.2 to 12 uV, so the tolerances are those of the hd3 bench. Any
* tighter and no operating point is found at I_min.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-20

.control
set num_threads=1
save vbn

* STATIC, VBN against the references
* Each half starts from the references at rest, as at I_min no operating point is found
* with them at the end of the sweep.
dc vd 0 $sweep $sweepstep
let vbn = v(vbn)
write ${stem}_up.raw vbn
dc vd 0 -$sweep -$sweepstep
let vbn = v(vbn)
write ${stem}_down.raw vbn
$runs.endc
.end
""")

VBN_RUN = Template("""\
alterparam amp=$amplitude
alterparam drive=$drive
alterparam tone=$tone
reset
tran $step $stop 0 $step
let vbn = v(vbn)
write ${stem}_${index}.raw vbn
""")


def _spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"cannot read the number {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, None: 1.0}[match[2]]
    return float(match[1]) * scale


def tuning_currents(project_root):
    """I_min, I_nom and I_max in A from the project's tuning include."""
    path = Path(project_root) / "benches" / "tuning.inc"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    values = dict(re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text))
    try:
        nominal = _spice_number(values["itune_nom"])
        low, high = _spice_number(values["min_scale"]), _spice_number(values["max_scale"])
    except KeyError as error:
        raise MeasurementError(f"{path} sets no {error.args[0]}") from None
    return {"min": nominal * low, "nom": nominal, "max": nominal * high}


def _check_netlist(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"{netlist}: {error.strerror}") from None
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise MeasurementError(f"{netlist} does not define {', '.join(missing)}")


def _run(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"ngspice on {deck}: {error}") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice on {deck} exited with {done.returncode}")
    # ngspice -b exits 0 after a failed analysis, so its log is read too
    error = ERROR_LINE.search(log)
    if error:
        raise MeasurementError(f"ngspice on {deck}: {error[0].strip()}")


def _preamble(header, netlist, includes, itune, title):
    return PREAMBLE.substitute(title=title, header=Path(header).resolve(),
                               netlist=Path(netlist).resolve(), itune=f"{itune:.6g}",
                               includes="\n".join(f'.include "{path}"' for path in includes))


def _pair(v, current):
    amplitude, scale, residual = fit_tanh(v, current)
    return {"current_a": amplitude, "scale_v": scale, "residual": residual}


def _doublet(v, current):
    terms, residual = fit_tanh_sum(v, current)
    amplitudes, offsets, scales = zip(*terms)
    return {"current_a": list(amplitudes), "offset_v": list(offsets), "scale_v": list(scales),
            "residual": residual}


PAIR_FITS = {"rq_ota": _pair, "rq_ota_wide": _doublet}   # how each OTA's inputs are fitted


def characterise_ota(folder, header, netlist, itune, stem, large_signal=True, cell="rq_ota"):
    """One rq_ota or rq_ota_wide with its rq_cmfb and rq_bias at tuning current itune.

    Each input of rq_ota is fitted as one tanh pair, and each input of rq_ota_wide as a
    doublet of offset tanh pairs. Without large_signal the fits and the noise are left out.
    """
    text = (_preamble(header, netlist, [], itune, f"rodquad {cell} characterisation")
            + "\n" + OTA_DECK.substitute(stem=stem, sweep=SWEEP_V, step=SWEEP_STEP_V, cell=cell,
                                cubic=CUBIC_SWEEP_V, cubicstep=CUBIC_STEP_V,
                                delta=TAIL_DELTA_V, tail=TAIL_SWEEP_V, tailstep=TAIL_STEP_V))
    _run(folder, stem, text)
    try:
        return _read_ota(Path(folder), stem, large_signal, PAIR_FITS[cell])
    except MeasurementError as error:
        raise MeasurementError(f"{stem}: {error}") from None


def _read_ota(folder, stem, large_signal=True, fit=_pair):
    figures = {}
    for pair in ("a", "b") if large_signal else ():
        v, positive, negative = read_vectors(folder / f"{stem}_pair_{pair}.raw",
                                             ["v-sweep", "ip", "in"])
        try:
            figures[f"pair_{pair}"] = fit(v, (positive - negative) / 2)
            if fit is _pair:
                v, positive, negative = read_vectors(folder / f"{stem}_cubic_{pair}.raw",
                                                     ["v-sweep", "ip", "in"])
                cubic, scale = fit_cubic(v, (positive - negative) / 2)
                figures[f"pair_{pair}"].update(cubic_v2=cubic, small_scale_v=scale)
        except MeasurementError as error:
            raise MeasurementError(f"pair {pair.upper()}: {error}") from None

    frequency, positive, negative = read_vectors(folder / f"{stem}_gm.raw",
                                                 ["frequency", "ip", "in"])
    transconductance = (positive - negative) / 2
    figures["transconductance_s"], figures["pole_s"] = pole_time_constant(frequency,
                                                                          transconductance)

    low, positive, negative = read_vectors(folder / f"{stem}_output.raw",
                                           ["frequency", "ip", "in"])
    figures["output_conductance_s"] = output_conductance(low, positive, negative, 0.5, -0.5)

    if large_signal:
        sweeps = [read_vectors(folder / f"{stem}_tail_{side}.raw", ["v-sweep", "ip", "in"])
                  for side in ("plus", "minus")]
        (v, *plus), (_, *minus) = sweeps
        if len(v) != len(sweeps[1][0]) or not np.allclose(v, sweeps[1][0]):
            raise MeasurementError("the two tail sweeps do not share their points")
        gain = (plus[0] - plus[1] - minus[0] + minus[1]) / (4 * TAIL_DELTA_V)
        try:
            _, modulation, residual = fit_tail_modulation(v, gain)
        except MeasurementError as error:
            raise MeasurementError(f"tail: {error}") from None
        figures["tail"] = {"modulation_v2": modulation, "residual": residual}

        noise_frequency, spectrum = read_vectors(folder / f"{stem}_noise.raw",
                                                 ["frequency", "onoise_spectrum"])
        pole_hz = 1 / (2 * np.pi * figures["pole_s"])
        figures["noise_a2_hz"] = white_density(noise_frequency, np.abs(spectrum) ** 2,
                                               NOISE_READ * pole_hz)
    return figures, (np.asarray(frequency).real, transconductance)


def characterise_nodes(folder, header, netlist, project_root, itune, stem, pole_s, own_gm):
    """Total capacitance per side of the four filter nodes at tuning current itune.

    own_gm is (frequency, Gm) of one OTA with both pairs driven. Transconductor 2
    reads its own output on both pairs, so at an output node that Gm loads the
    node and is taken off before C is read.
    """
    root = Path(project_root).resolve()
    # an exact octave, so that ngspice's octave sweep gives exactly these two points
    low = float(f"{NODE_READ / (2 * np.pi * pole_s):.6g}")
    high = 2 * low

    sources, runs, saves = [], [], []
    for node, (positive, negative, _) in NODES.items():
        sources += [f"I{node}p 0 {positive} dc 0 ac 0", f"I{node}n 0 {negative} dc 0 ac 0 180"]
        saves += [positive, negative]
        runs.append(NODE_RUN.substitute(node=node, positive=positive, negative=negative,
                                        stem=stem, low=repr(low), high=repr(high)))
    includes = [root / "spice" / "rq_filter.spice", root / "benches" / "frontend.inc"]
    text = (_preamble(header, netlist, includes, itune, "rodquad filter node capacitance")
            + "\n" + FILTER_DECK.substitute(sources="\n".join(sources), saves=" ".join(saves),
                                            runs="".join(runs)))
    _run(folder, stem, text)

    gm_frequency, gm = own_gm
    capacitance = {}
    for node, (_, _, self_loaded) in NODES.items():
        frequency, differential = read_vectors(Path(folder) / f"{stem}_{node}.raw",
                                               ["frequency", "vd"])
        frequency = np.asarray(frequency).real
        admittance = 2.0 / np.asarray(differential)
        own = None
        if self_loaded:
            points = np.log(frequency)
            own = (np.interp(points, np.log(gm_frequency), gm.real)
                   + 1j * np.interp(points, np.log(gm_frequency), gm.imag))
        try:
            capacitance[node] = node_capacitance(frequency, admittance, own)
        except MeasurementError as error:
            raise MeasurementError(f"{stem} {node}: {error}") from None
    return capacitance, low


def characterise_vbn(folder, header, netlist, project_root, itune, stem, cutoff_hz):
    """VBN's ripple under both biquads as its load, in two parts.

    Through rq_bias's references: zero and pole of the ripple against the square of the
    differential voltage on the references, read against the static bend of VBN (from a DC
    sweep of the references, which gives H(0) = 1). From the OTAs' own tails: the ripple's
    phasor at twice each tone with the biquads' input driven and the references held. The
    input and references carry the hd3 row's amplitude at two tones, which are shares of
    cutoff_hz.
    """
    root = Path(project_root).resolve()
    tones = [float(f"{share * cutoff_hz:.4g}") for share in VBN_TONES]
    cases = [(VBN_AMPLITUDE_V, 0.0, tone) for tone in tones] + [(0.0, VBN_AMPLITUDE_V, tone) for tone in tones]
    runs = "".join(VBN_RUN.substitute(amplitude=amplitude, drive=drive, tone=repr(tone), stem=stem,
                                      index=index, step=f"{1 / (400 * tone):.6g}",
                                      stop=f"{(VBN_PERIODS + 2) / tone:.6g}")
                   for index, (amplitude, drive, tone) in enumerate(cases))
    includes = [root / "spice" / "rq_bq1.spice", root / "spice" / "rq_bq2.spice"]
    text = (_preamble(header, netlist, includes, itune, "rodquad VBN ripple")
            + "\n" + VBN_DECK.substitute(sweep=TAIL_SWEEP_V,
                                         sweepstep=TAIL_STEP_V, stem=stem, runs=runs))
    _run(folder, stem, text)

    try:
        halves = [read_vectors(Path(folder) / f"{stem}_{half}.raw", ["v-sweep", "vbn"])
                  for half in ("down", "up")]
        v = np.concatenate([halves[0][0][::-1], halves[1][0][1:]])
        vbn = np.concatenate([halves[0][1][::-1], halves[1][1][1:]])
        rest, bend, _ = fit_tail_modulation(v, vbn)
        static = -rest * bend * VBN_AMPLITUDE_V ** 2 / 2
        ripples = []
        for index, tone in enumerate(tones + tones):
            time, ripple = read_vectors(Path(folder) / f"{stem}_{index}.raw", ["time", "vbn"])
            ripples.append(phasor(np.real(time), np.real(ripple), 2 * tone, 2 * VBN_PERIODS))
        zero, pole, misfit = zero_pole([2 * tone for tone in tones],
                                       [ripple / static for ripple in ripples[:2]])
    except MeasurementError as error:
        raise MeasurementError(f"{stem}: {error}") from None
    own = ripples[2:]
    return {"zero_s": zero, "pole_s": pole, "misfit": misfit, "tones_hz": tones,
            "bend_v_v2": rest * bend, "amplitude_v": VBN_AMPLITUDE_V,
            "own_v": [[value.real, value.imag] for value in own]}


def characterise(folder, header, netlist, project_root, large_signal=True, ends=None):
    """OTA and node parameters of the filter at I_min, I_nom and I_max at one corner.

    rq_ota's figures sit at the top of each tuning current's entry and rq_ota_wide's under
    its key "wide". Without large_signal the fits of the inputs and the noise are left out,
    which leaves what the small-signal equations need. ends narrows the tuning currents,
    such as ("nom",).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasurementError(f"{path} is missing")
    _check_netlist(netlist)

    result = {}
    if os.environ.get("SIGNOFF_CORNER"):
        result["corner"] = os.environ["SIGNOFF_CORNER"]
    for end, itune in tuning_currents(project_root).items():
        if ends is not None and end not in ends:
            continue
        figures, own_gm = characterise_ota(folder, header, netlist, itune, f"ota_{end}",
                                           large_signal)
        wide, _ = characterise_ota(folder, header, netlist, itune, f"wide_{end}", large_signal,
                                   cell="rq_ota_wide")
        nodes, low = characterise_nodes(folder, header, netlist, project_root, itune,
                                        f"nodes_{end}", figures["pole_s"], own_gm)

        # the lower node frequency must lie well above the cutoff of biquad 1
        cutoff = figures["transconductance_s"] / (2 * np.pi * np.sqrt(nodes["mid1"] * nodes["out1"]))
        if low < CUTOFF_CLEARANCE * cutoff:
            raise MeasurementError(f"nodes_{end}: read at {low:.3g} Hz, under {CUTOFF_CLEARANCE:g} "
                                   f"times the cutoff of {cutoff:.3g} Hz")
        entry = {"itune_a": itune, **figures, "wide": wide, "nodes_f": nodes}
        if large_signal:
            entry["vbn"] = characterise_vbn(folder, header, netlist, project_root, itune,
                                            f"vbn_{end}", cutoff)
        result[end] = entry
    return result


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rodquad.characterise",
        description="Characterises the filter at the corner of a signoff run folder of a deck "
                    "bench (its run.sp and cells.spice), outside signoff.")
    parser.add_argument("run", help="run folder, such as build/char_tt/spec/cutoff/tt")
    parser.add_argument("--out", default="build/characterise", help="folder for decks and raw files")
    args = parser.parse_args(argv)

    run = Path(args.run)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        lines = (run / "run.sp").read_text().splitlines()
    except OSError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    ends = [index for index, line in enumerate(lines) if line.startswith(".param vdd=")]
    if not ends:
        print(f"characterise: {run / 'run.sp'} sets no vdd", file=sys.stderr)
        return 1
    (out / "header.spice").write_text("\n".join(lines[:ends[0] + 1]) + "\n")

    # signoff's start-up file (ngbehavior and the like) sits in the spice folder of its output
    init = run.resolve().parents[2] / "spice"
    if "SPICE_USERINIT_DIR" not in os.environ and (init / ".spiceinit").is_file():
        os.environ["SPICE_USERINIT_DIR"] = str(init)
    os.environ.setdefault("SIGNOFF_CORNER", run.name)
    try:
        result = characterise(out, out / "header.spice", run / "cells.spice", Path.cwd())
    except MeasurementError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
