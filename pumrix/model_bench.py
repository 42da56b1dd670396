import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from pumrix import model
from pumrix.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CHARGE = 0.3e-12
CHARGE_TIME = 200e-9
PHASE = 10e-9
HOLD_CAPACITANCE = 0.5e-12
LEAKAGE = 1e-6
AGGRESSOR_HZ = 37e6
FIT_BAND = (1e3, 3e8)
STAGE_BAND = (1e4, 3e8)
FIT_ORDERS = ((3, 5), (2, 4), (2, 3), (1, 3), (1, 2), (0, 2))

FRONT = """
.include {front_end}
vsupply vdd 0 {{vdd}} ac 0
xbias vdd 0 ib_pre ib_srv ib_g9 ib_g3 ib_g1 ib_buf ib_cmp9 ib_cmp3 v_bl v_x9 v_x3 v_x1 v_th vref bias
xfront vdd 0 in pre v_bl ib_pre ib_srv front_end
xgain vdd 0 pre a9 a3 out9 out3 out1 v_x9 v_x3 v_x1 ib_g9 ib_g3 ib_g1 gain_core
* hold capacitors tracking on the filter outputs
xhold9 out9 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold3 out3 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
vdetector detector_bias 0 -2
cdetector in detector_bias 50p
ileak in detector_bias {leakage}
"""

SMALL_SIGNAL = """* pumrix model: block transfer, noise and supply coupling
.include {header}
.include {netlist}
{front}
icharge in detector_bias dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
let pre_re = real(v(pre))
let pre_im = imag(v(pre))
let out9_re = real(v(out9))
let out9_im = imag(v(out9))
wrdata transfer.dat pre_re pre_im out9_re out9_im
noise v(pre) icharge dec 40 1k 10g
setplot noise1
let pre_noise = inoise_spectrum
let pre_out = onoise_spectrum
wrdata front_noise.dat pre_noise pre_out
setplot ac1
noise v(out9) icharge dec 40 1k 10g
setplot noise3
let out9_noise = onoise_spectrum
wrdata stage_noise.dat out9_noise
setplot ac1
alter icharge ac = 0
alter vsupply ac = 1
ac lin 1 {aggressor} {aggressor}
let supply = mag(v(out9))
echo "supply_gain = $&supply"
.endc
.end
"""

TRANSIENT = """* pumrix model: transistor run of the range-9 peak sample
.include {header}
.include {netlist}
{front}
icharge in detector_bias pwl(0 0 {start} 0 {start_edge} {current} {stop} {current} {stop_edge} 0)
.control
save v(out9)
tran 50p {duration}
set wr_singlescale
set wr_vecnames
wrdata out9.dat v(out9)
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise WaveformError(f"{name} is not set")
    return value


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise WaveformError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout


def band(frequency, limits):
    return (frequency >= limits[0]) & (frequency <= limits[1])


def density_at(frequency, spectrum, target):
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(spectrum))))


def best_fit(frequency, response, name):
    """The stable fit of lowest worst-case error, against the largest response, among a few orders."""
    best = None
    scale = np.max(np.abs(response))
    for orders in FIT_ORDERS:
        numerator, denominator = model.fit_rational(frequency, response, *orders)
        if np.real(np.roots(denominator[::-1])).max() >= 0:
            continue

        # a relative error would be ruled by the far stop band, where the response is too small to shape the pulse
        error = np.max(np.abs(model.polynomial_transfer(numerator, denominator, frequency) - response)) / scale
        if best is None or error < best[0]:
            best = (error, (numerator, denominator))
    if best is None:
        raise WaveformError(f"every {name} fit has a pole in the right half-plane")
    return best[1]


def extract(folder, log):
    transfer = read_wrdata(folder / "transfer.dat")
    frequency = transfer.scale
    pre = transfer["pre_re"] + 1j * transfer["pre_im"]
    out9 = transfer["out9_re"] + 1j * transfer["out9_im"]
    stage = out9 / pre

    # the stage inverts, so its sign is taken out and OUT9 falls for a positive model output
    fit = band(frequency, FIT_BAND)
    preamp = best_fit(frequency[fit], pre[fit], "preamp")
    fit = band(frequency, STAGE_BAND)
    gain = best_fit(frequency[fit], -stage[fit], "stage")

    front = read_wrdata(folder / "front_noise.dat")
    white = density_at(front.scale, front["pre_noise"], 1e5)
    high = 20e6
    current_high = density_at(front.scale, front["pre_noise"], high)
    series = np.sqrt(max(current_high ** 2 - white ** 2, 0.0)) / (2 * np.pi * high * 50e-12)

    # the leakage source is silent in ngspice, so its shot noise joins the white current noise here
    parallel = float(np.hypot(white, model.shot_noise_a_per_rthz(LEAKAGE)))

    total = read_wrdata(folder / "stage_noise.dat")
    probe = 1e6
    stage_gain = abs(np.interp(probe, frequency, np.abs(stage)))
    front_at_out9 = density_at(front.scale, front["pre_out"], probe) * stage_gain
    out9_at_probe = density_at(total.scale, total["out9_noise"], probe)
    stage_noise = np.sqrt(max(out9_at_probe ** 2 - front_at_out9 ** 2, 0.0)) / stage_gain

    supply = None
    for line in log.splitlines():
        if line.startswith("supply_gain = "):
            supply = float(line.split("=")[1])
    if supply is None:
        raise WaveformError("no supply gain in the small-signal run")

    return model.Parameters(
        preamp_numerator=preamp[0], preamp_denominator=preamp[1],
        stage_numerator=gain[0], stage_denominator=gain[1], detector_capacitance_f=50e-12,
        series_noise_v_per_rthz=float(series), parallel_noise_a_per_rthz=parallel,
        stage_noise_v_per_rthz=float(stage_noise), hold_capacitance_f=HOLD_CAPACITANCE,
        buffer_noise_v=0.0, supply_gain=supply, temperature_c=float(environment("SIGNOFF_TEMP")))


def transistor_peak(folder):
    waves = read_wrdata(folder / "out9.dat")
    instants = np.arange(CHARGE_TIME + PHASE, waves.scale[-1], 25e-9)
    pedestal = waves.at("v(out9)", [CHARGE_TIME - 25e-9 + PHASE])[0]
    return float(np.max(np.abs(waves.at("v(out9)", instants) - pedestal)))


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        front = FRONT.format(front_end=ROOT / "spice" / "front_end.spice", leakage=LEAKAGE)
        log = run_deck(folder, "small_signal", SMALL_SIGNAL.format(
            header=header, netlist=netlist, front=front, aggressor=AGGRESSOR_HZ))
        parameters = extract(folder, log)
        parameters.save(folder / "parameters.json")

        edge = 100e-12
        width = parameters.charge_width_s
        run_deck(folder, "transient", TRANSIENT.format(
            header=header, netlist=netlist, front=front, start=CHARGE_TIME, start_edge=CHARGE_TIME + edge,
            stop=CHARGE_TIME + width, stop_edge=CHARGE_TIME + width + edge,
            current=CHARGE / width, duration=CHARGE_TIME + 300e-9))
        transistors = transistor_peak(folder)
    except (WaveformError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # the transistor pulse has edges of 100 ps, so start the model half an edge late
    predicted = model.sampled_peak(parameters, CHARGE, PHASE - edge / 2)
    print(f"transistor_peak_v = {transistors:.6g}")
    print(f"model_peak_v = {predicted:.6g}")
    for line in model.report(parameters, CHARGE, PHASE):
        print(line)
    print(f"transistor_gain_error_pct = {model.conversion_error_pct(transistors, CHARGE):.4g}")
    print(f"error_pct = {abs(predicted / transistors - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
