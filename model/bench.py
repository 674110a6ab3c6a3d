#!/usr/bin/env python3
"""Block runs for the oscillator model at one corner, then the model's figures."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import oscillator as osc  # noqa: E402
from model.oscillator import ModelError  # noqa: E402

TOP_LEVEL = ROOT / "ip" / "zambra_tank.spice"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CONTROLS = (0.2, 0.6, 1.0)
MID_CONTROL = 0.6
REFERENCE_VOLTAGE = 0.6

# tank sweep, 20 MHz apart
SWEEP_LOW = 2.0e9
SWEEP_HIGH = 3.2e9
SWEEP_POINTS = 61

# driven core: differential peak amplitudes, cycles to settle and to read at each
AMPLITUDES = (0.2, 0.45, 0.7, 0.95, 1.2, 1.45, 1.7)
FIRST_SETTLE = 3
SETTLE = 2
READ = 3
DRIVEN_CODES = (0, 15)

# sampled noise: phases of v = A cos(phase) over half a cycle, the other half mirrors it
PHASES = (np.arange(16) + 0.5) * math.pi / 16

# pushing runs: one step ceiling and one settle for both runs of a pair
PUSH_STEP = 2e-12
PUSH_STOP = 18e-9
PUSH_START = 6e-9
PUSH_CYCLES = 20
KICK = "pulse(0 2m 0.3n 50p 50p 200p 1)"
REGULATOR_STEP = 10e-3

# The held circuit finds no operating point with the core on at ss_cold, so its runs
# start with the tail in the dummy branch and steer it at 0.1 ns. The tail filter then
# recovers over some tens of ns, which the vreg runs avoid by starting with the core on.
PUSH_CORE_ON = 0.1e-9

# The held run still settles after the fit starts (the tail filter from its late start,
# the varactor's gate bias), which reads about 3.5 kHz with no ripple at all. A 10 mV
# ripple would put that floor near 0.35 MHz/V, so vdd carries 50 mV, centred inside
# the supply range.
SUPPLY_RANGE = (1.08, 1.32)
SUPPLY_RIPPLE = 50e-3

# 1 MHz runs: the swing settles before the ripple starts at RIPPLE_START, and the fit
# waits two time constants of the varactor's gate bias (30 kOhm on 3 pF) after it
RIPPLE_STEP = 10e-12
RIPPLE_START = 150e-9
FIT_START = 350e-9
RIPPLE_STOP = 1.36e-6
TAIL_RIPPLE = 40e-6  # about 3% of the tail
COMMON_SOURCE = "source"

# The tail's current rides in the vreg run at 2 MHz, fitted jointly with the 1 MHz ripple.
# At the four corners this read K_reg within 0.6% and K_I within 1% of separate 1 MHz runs,
# and saves one 1 MHz run a corner.
TAIL_OFFSET = 2e6

# whole circuit, as the swing bench starts it
CORE_ON = 5e-9
TRANSISTOR_STOP = 57e-9
TRANSISTOR_START = 45e-9
TRANSISTOR_CYCLES = 20

OFFSETS = np.logspace(6, 8, 21)
NOISE_SWEEP = "dec 10 1e6 1e8"

ERROR_PATTERNS = re.compile(
    r"\berror\b|aborted|timestep too small|not available|no such vector|singular matrix"
    r"|cannot|can't find|unknown", re.IGNORECASE)
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
STEPPED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


def failed_lines(log):
    """Log lines that show a failed run.

    A singular matrix that a later gmin or source stepping got past leaves a valid operating point,
    so it is not counted; one with no completed stepping after it is.
    """
    lines = log.splitlines()
    bad = []
    for index, line in enumerate(lines):
        if not ERROR_PATTERNS.search(line):
            continue
        if SINGULAR.search(line) and any(STEPPED.search(later) for later in lines[index + 1:]):
            continue
        bad.append(line)
    return bad


@dataclass
class Corner:
    name: str
    directory: Path
    header: Path
    netlist: Path
    vdd: float
    temperature: float
    q_ratio: float
    pdk_root: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT")
                   if not os.environ.get(key)]
        if missing:
            raise ModelError("not set: " + ", ".join(missing))
        env = os.environ
        return cls(env["SIGNOFF_CORNER"], Path(env["SIGNOFF_DIR"]).resolve(),
                   Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve(),
                   float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                   float(env.get("SIGNOFF_Q_RATIO") or 1.0), Path(env["PDK_ROOT"]))


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}
        self.iref = None

    # decks

    def preamble(self, title, transient=False, stdcell=False, top_level=False):
        lines = [title, "", f".include {self.corner.header}", f".include {self.corner.netlist}"]
        if top_level:
            lines.append(f".include {TOP_LEVEL}")
        if stdcell or top_level:
            lines.append(f".include {self.corner.pdk_root / STDCELL}")
        lines += ["", f".param q_ratio={self.corner.q_ratio:g}"]
        if transient:
            lines.append(".option method=trap reltol=1e-3")
            lines.append(".option klu")
        return lines

    def controls(self, code, core_on, control=MID_CONTROL, enable="en", core_step=None):
        vdd = self.corner.vdd
        core = f"{vdd if core_on else 0:g}"
        if core_step is not None:
            core = f"pwl(0 0 {core_step:g} 0 {core_step + 0.1e-9:g} {vdd:g})"
        lines = [
            f"ven {enable}_pin 0 {vdd:g}",
            f"ren {enable}_pin {enable} 1k",
            f"ven_core en_core_pin 0 {core}",
            "ren_core en_core_pin en_core 1k",
            f"vcontrol vctrl_pin 0 {control:g}",
            "rcontrol vctrl_pin vctrl 1k",
        ]
        for bit in range(osc.BITS):
            level = vdd if code >> bit & 1 else 0
            lines += [f"vband{bit} band{bit}_pin 0 {level:g}",
                      f"rband{bit} band{bit}_pin band{bit} 1k"]
        return lines

    @staticmethod
    def band_alters(code, vdd):
        return [f"alter vband{bit} dc={vdd if code >> bit & 1 else 0:g}" for bit in range(osc.BITS)]

    @staticmethod
    def control_block(lines, varactor="xosc.xvaractor"):
        # the kit's well diode takes its junction potential below zero above about 52 C,
        # so its temperature update follows the model's own cta and tpb instead
        head = [".control", "set num_threads=1", f"altermod {varactor}:dsubw tlevc=1"]
        return head + lines + [".endc", ".end", ""]

    def run(self, name, lines):
        deck = self.corner.directory / f"{name}.sp"
        deck.write_text("\n".join(lines))
        log_path = self.corner.directory / f"{name}.log"

        # each run's own rusage, because the vdd run goes beside the others
        # stdout and stderr go to separate files, since ngspice's notes on stderr would
        # otherwise land inside the printed lines
        error_path = self.corner.directory / f"{name}.err"
        with open(log_path, "w") as log_file, open(error_path, "w") as error_file:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.corner.directory,
                                       stdout=log_file, stderr=error_file)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        self.cpu[name] = cpu
        log = log_path.read_text(errors="replace") + error_path.read_text(errors="replace")
        log_path.write_text(log)
        error_path.unlink()
        print(f"cpu_{name}_s = {cpu:.1f}", flush=True)
        bad = failed_lines(log)
        if process.returncode != 0 or bad:
            raise ModelError(f"{name}: ngspice failed (exit {process.returncode}): "
                             + "; ".join(bad[:3]))
        return log

    def reference_lines(self):
        """iref as an ideal source at zt_bias's operating-point current.

        zt_bias has no path from vreg, and these runs hold vdd still, so in the core's
        transients its current alone matters, and the source saves a quarter of the devices.
        """
        if self.iref is None:
            raise ModelError("iref is not known before the regulator's run")
        return [f"ireference 0 iref dc {self.iref:.6g}"]

    def path(self, name):
        return self.corner.directory / name

    # regulator level and rejection

    def regulator(self, code, noise=False):
        vdd = self.corner.vdd
        lines = self.preamble("zambra-tank model: regulator with the running core as its load")
        lines += [
            "",
            f"vsupply vdd 0 dc {vdd:g} ac 1",
            f"vreference vref_pin 0 {REFERENCE_VOLTAGE:g}",
            "rreference vref_pin vref 10k",
        ]
        lines += self.controls(code, core_on=True)
        lines += [
            "xregulator vdd vref en vreg 0 zt_regulator",
            "xspiral_p vreg outp 0 zt_spiral",
            "xspiral_n vreg outn 0 zt_spiral",
            "xosc vreg outp outn band0 band1 band2 band3 vctrl en en_core iref 0 zt_osc",
            *bias_lines(self.corner.vdd, supply="vdd", output="iref_meter"),
            "vbias_meter iref_meter iref 0",
            "",
        ]
        lines += self.control_block([
            "op",
            "rusage",
            "let vreg_level = v(vreg)",
            "let iref_current = i(vbias_meter)",
            "print vreg_level iref_current",
            "ac lin 1 1e6 1e6",
            "rusage",
            "let rejection_real = real(v(vreg))",
            "let rejection_imag = imag(v(vreg))",
            "print rejection_real rejection_imag",
        ] + ([
            f"noise v(vreg) vsupply {NOISE_SWEEP}",
            "rusage",
            "setplot noise1",
            "wrdata vreg_noise.txt onoise_spectrum",
        ] if noise else []))
        log = self.run(f"regulator_code{code}", lines)
        values = printed(log, ["vreg_level", "iref_current", "rejection_real", "rejection_imag"])
        if not 10e-6 < values["iref_current"] < 1e-3:
            raise ModelError(f"regulator_code{code}: iref of {values['iref_current']:.4g} A")
        self.iref = values["iref_current"]
        rejection = complex(values["rejection_real"], values["rejection_imag"])
        if noise:
            return values["vreg_level"], rejection, read_noise(self.path("vreg_noise.txt"))
        return values["vreg_level"], rejection

    # tank

    def tank(self, vreg):
        vdd = self.corner.vdd
        lines = self.preamble("zambra-tank model: tank admittance, core biased and held off",
                              stdcell=True)
        lines += ["", f"vsupply vdd 0 {vdd:g}", f"vregulator vreg 0 {vreg:.6g}"]
        lines += self.controls(0, core_on=False)
        lines += [
            "",
            "* differential drive at the tank's common-mode level, one sense source per block",
            f"vmid mid 0 {vreg:.6g}",
            "vdrive_p outp mid dc 0 ac 0.5",
            "vdrive_n outn mid dc 0 ac 0.5 180",
            "vsense_spiral_p outp spiral_p 0",
            "vsense_spiral_n outn spiral_n 0",
            "vsense_cell_p outp cell_p 0",
            "vsense_cell_n outn cell_n 0",
            "vsense_buffer_p outp buffer_p 0",
            "vsense_buffer_n outn buffer_n 0",
            "xspiral_p vreg spiral_p 0 zt_spiral",
            "xspiral_n vreg spiral_n 0 zt_spiral",
            "xosc vreg cell_p cell_n band0 band1 band2 band3 vctrl en en_core iref 0 zt_osc",
            *bias_lines(self.corner.vdd, supply="vdd"),
            "xbuffer_p vdd buffer_p ck_p 0 zt_buffer",
            "xbuffer_n vdd buffer_n ck_n 0 zt_buffer",
            "xload_p ck_p_load ck_p vdd 0 sg13g2_inv_4",
            "xload_n ck_n_load ck_n vdd 0 sg13g2_inv_4",
            "cwire_p ck_p 0 20f",
            "cwire_n ck_n 0 20f",
            "",
        ]
        body = []
        for control in CONTROLS:
            body.append(f"alter vcontrol dc={control:g}")
            for code in range(osc.CODES):
                body += self.band_alters(code, vdd)
                body += [
                    f"ac lin {SWEEP_POINTS} {SWEEP_LOW:g} {SWEEP_HIGH:g}",
                    "let total = -(i(vdrive_p) - i(vdrive_n)) / 2",
                    "let spiral = (i(vsense_spiral_p) - i(vsense_spiral_n)) / 2",
                    "let cell = (i(vsense_cell_p) - i(vsense_cell_n)) / 2",
                    "let buffer = (i(vsense_buffer_p) - i(vsense_buffer_n)) / 2",
                    f"wrdata {tank_file(code, control)} total spiral cell buffer",
                ]
        body.append("rusage")
        self.run("tank", lines + self.control_block(body))

        tanks, cells, spirals = {}, {}, {}
        for control in CONTROLS:
            for code in range(osc.CODES):
                frequency, (total, spiral, cell, buffer) = osc.read_wrdata(
                    self.path(tank_file(code, control)), 4, complex_values=True,
                    rows=SWEEP_POINTS)
                parts = spiral + cell + buffer
                if np.max(np.abs(parts - total)) > 1e-3 * np.max(np.abs(total)):
                    raise ModelError(f"tank code {code}: the blocks' currents do not add up")
                key = (code, control)
                tanks[key] = osc.Tank(osc.admittance_network(frequency, parts, f"tank {key}"))
                cells[key] = osc.Tank(osc.admittance_network(frequency, cell, f"cell {key}"))
                spirals[key] = osc.admittance_network(frequency, spiral, f"spirals {key}")
        return tanks, cells, spirals

    # core

    def driven(self, vreg, code, frequency):
        period = 1 / frequency
        starts, time, levels = [], 0.0, []
        for index, amplitude in enumerate(AMPLITUDES):
            settle = FIRST_SETTLE if index == 0 else SETTLE
            starts.append(time + settle * period)
            levels.append((time, amplitude))
            time += (settle + READ) * period
        stop = time + 0.1 * period
        ramp = 1e-12
        points = [f"0 {AMPLITUDES[0]:g}"]
        for (start, amplitude), (_, previous) in zip(levels[1:], levels[:-1]):
            points.append(f"{start - ramp:.6e} {previous:g} {start:.6e} {amplitude:g}")
        points.append(f"{stop + 1e-9:.6e} {AMPLITUDES[-1]:g}")

        lines = self.preamble(f"zambra-tank model: core driven at code {code}", transient=True)
        lines += ["", f"vregulator vreg 0 {vreg:.6g}"]
        lines += self.controls(code, core_on=True)
        lines += [
            "",
            "* differential sine whose amplitude steps at whole cycles, where it crosses zero",
            f"vamplitude amplitude 0 pwl({' '.join(points)})",
            f"bdrive_p drive_p 0 v = {vreg:.6g} + 0.5 * v(amplitude) * sin(2 * pi * {frequency:.6e} * time)",
            f"bdrive_n drive_n 0 v = {vreg:.6g} - 0.5 * v(amplitude) * sin(2 * pi * {frequency:.6e} * time)",
            "vsense_p drive_p outp 0",
            "vsense_n drive_n outn 0",
            "xosc vreg outp outn band0 band1 band2 band3 vctrl en en_core iref 0 zt_osc",
            *self.reference_lines(),
            "",
        ]
        name = f"core_code{code}"
        lines += self.control_block([
            "save outp outn i(vsense_p) i(vsense_n)",
            f"tran 1p {stop:.6e} 0 1p",
            "rusage",
            "let vdiff = v(outp) - v(outn)",
            "let idiff = (i(vsense_p) - i(vsense_n)) / 2",
            f"wrdata {name}.txt vdiff idiff",
        ])
        self.run(name, lines)
        time, (voltage, current) = osc.read_transient(self.path(f"{name}.txt"), 2, stop)
        admittance = []
        for start in starts:
            v1 = osc.fundamental(time, voltage, frequency, start, READ)
            i1 = osc.fundamental(time, current, frequency, start, READ)
            admittance.append(i1 / v1)
        return np.array(admittance)

    def held_tank(self, vreg, code, core_on, output, gain_p, gain_n, note):
        """zt_osc with both tank nodes held at vreg, their currents summed into v(output)."""
        lines = ["", f"vregulator vreg 0 {vreg:.6g}"]
        lines += self.controls(code, core_on=core_on)
        return lines + [
            "",
            note,
            f"vhold_p outp 0 dc {vreg:.6g} ac 1",
            f"vhold_n outn 0 dc {vreg:.6g}",
            f"hsense_p {output}_mid 0 vhold_p {gain_p:g}",
            f"hsense_n {output} {output}_mid vhold_n {gain_n:g}",
            "xosc vreg outp outn band0 band1 band2 band3 vctrl en en_core iref 0 zt_osc",
            *bias_lines(self.corner.vdd),
        ]

    # noise at phases of the driven cycle

    def noise(self, vreg, code, frequency, amplitude):
        lines = self.preamble(f"zambra-tank model: core noise at phases of the cycle, code {code}")
        lines += self.held_tank(vreg, code, False, "sense", 0.5, -0.5,
                                "* tank nodes held, the short-circuit differential current read through two ccvs")
        lines += [
            "",
            "* thermal noise check of the kit's poly resistors",
            "icheck_high 0 check_high dc 1n ac 1",
            "xcheck_high check_high 0 0 rhigh w=0.5u l=11u b=0",
            "icheck_ppd 0 check_ppd dc 1n ac 1",
            "xcheck_ppd check_ppd 0 0 rppd w=1u l=19u b=0",
            "",
        ]
        body = [
            "op",
            "let resistance_high = v(check_high) / 1n",
            "let resistance_ppd = v(check_ppd) / 1n",
            "print resistance_high resistance_ppd",
            "noise v(check_high) icheck_high lin 1 1e6 1e6",
            "let noise_high = onoise_spectrum",
            "print noise_high",
            "noise v(check_ppd) icheck_ppd lin 1 1e6 1e6",
            "let noise_ppd = onoise_spectrum",
            "print noise_ppd",
            f"noise v(sense) vhold_p lin 1 {frequency:.6e} {frequency:.6e}",
            "let noise_off = onoise_spectrum",
            "print noise_off",
            f"alter ven_core dc={self.corner.vdd:g}",
            f"noise v(sense) vhold_p lin 1 {frequency:.6e} {frequency:.6e}",
            "let noise_balanced = onoise_spectrum",
            "print noise_balanced",
        ]
        for index, phase in enumerate(PHASES):
            half = 0.5 * amplitude * math.cos(phase)
            body += [
                f"alter vhold_p dc={vreg + half:.6g}",
                f"alter vhold_n dc={vreg - half:.6g}",
                f"noise v(sense) vhold_p lin 1 {frequency:.6e} {frequency:.6e}",
                f"let noise_phase{index} = onoise_spectrum",
                f"print noise_phase{index}",
            ]
        body.append("rusage")
        log = self.run("noise", lines + self.control_block(body))
        names = ["resistance_high", "resistance_ppd", "noise_high", "noise_ppd", "noise_off",
                 "noise_balanced"]
        names += [f"noise_phase{index}" for index in range(len(PHASES))]
        values = printed(log, names)
        kelvin = self.corner.temperature + osc.KELVIN
        ratios = [values[f"noise_{kind}"] ** 2 / (4 * osc.BOLTZMANN * kelvin * values[f"resistance_{kind}"])
                  for kind in ("high", "ppd")]
        on = np.array([values[f"noise_phase{index}"] ** 2 for index in range(len(PHASES))])
        return ratios, on, values["noise_off"] ** 2, values["noise_balanced"] ** 2

    # pushing

    def push_regulator(self, vreg, code, level):
        lines = self.preamble(f"zambra-tank model: core and spirals at vreg {level:.4f} V",
                              transient=True)
        lines += ["", f"vregulator vreg 0 {level:.6g}"]
        lines += self.controls(code, core_on=True)
        lines += [
            "xspiral_p vreg outp 0 zt_spiral",
            "xspiral_n vreg outn 0 zt_spiral",
            "xosc vreg outp outn band0 band1 band2 band3 vctrl en en_core iref 0 zt_osc",
            *self.reference_lines(),
            "",
            "* core on just after the operating point, then a kick near the settled swing",
            f"ikick outp outn {KICK}",
            "",
        ]
        return self.push_run(f"push_vreg_{'high' if level > vreg else 'low'}", lines, "")

    def differential_run(self, name, lines, prefix, step, stop):
        """A transient of the tank's differential voltage, which must reach its stop time."""
        lines += self.control_block([
            f"save {prefix}outp {prefix}outn",
            f"tran {step:g} {stop:g} 0 {step:g}",
            "rusage",
            f"let vdiff = v({prefix}outp) - v({prefix}outn)",
            f"wrdata {name}.txt vdiff",
        ], varactor=f"{prefix}xosc.xvaractor")
        self.run(name, lines)
        time, (voltage,) = osc.read_transient(self.path(f"{name}.txt"), 1, stop)
        return time, voltage

    def push_run(self, name, lines, prefix):
        time, voltage = self.differential_run(name, lines, prefix, PUSH_STEP, PUSH_STOP)
        swing = float(np.max(voltage[time >= PUSH_START]))
        return osc.cycle_frequency(time, voltage, PUSH_START, PUSH_CYCLES), swing

    # responses at the ripple's frequency

    def ripple_core(self, vreg, code):
        # a node missing from the cell would float, and the current would read no response
        if not has_node(self.corner.netlist, "zt_osc", COMMON_SOURCE):
            raise ModelError(f"{self.corner.netlist}: zt_osc has no node {COMMON_SOURCE}")
        lines = self.preamble("zambra-tank model: core and spirals, ripple on vreg and current at the "
                              "common source", transient=True)
        lines += ["", f"vregulator vreg 0 sin({vreg:.6g} {REGULATOR_STEP:g} "
                      f"{osc.RIPPLE_OFFSET:g} {RIPPLE_START:g})"]
        lines += self.controls(code, core_on=True)
        lines += self.held_core()
        lines += [
            "* a positive current is drawn from the common source, so the pair carries more",
            f"itail xosc.{COMMON_SOURCE} 0 sin(0 {TAIL_RIPPLE:g} {TAIL_OFFSET:g} {RIPPLE_START:g})",
            "",
        ]
        vreg_part, tail_part = self.ripple_run("ripple_core", lines, "",
                                               [osc.RIPPLE_OFFSET, TAIL_OFFSET])
        return vreg_part / REGULATOR_STEP, tail_part / TAIL_RIPPLE

    def ripple_supply(self, vreg, code):
        centre, amplitude = supply_ripple(self.corner.vdd)
        lines = self.preamble("zambra-tank model: every path from vdd, 1 MHz ripple, vreg held",
                              transient=True, stdcell=True)
        lines += [held_top_level(), ""]
        lines += [
            f"vsupply vdd_pin 0 sin({centre:g} {amplitude:g} {osc.RIPPLE_OFFSET:g} {RIPPLE_START:g})",
            "rsupply vdd_pin vdd 0.5",
            f"vregulator vreg 0 {vreg:.6g}",
            f"vreference vref 0 {REFERENCE_VOLTAGE:g}",
        ]
        lines += self.controls(code, core_on=True, enable="en_reg", core_step=PUSH_CORE_ON)
        lines += [
            "xtop vreg vdd vref vctrl en_reg en_core band0 band1 band2 band3 ck_p ck_n ck_div8 0 "
            "zambra_tank_held",
            "",
            "* core on just after the operating point, then a kick near the settled swing",
            f"ikick xtop.outp xtop.outn {KICK}",
            "",
        ]
        return self.ripple_run("ripple_vdd", lines, "xtop.", [osc.RIPPLE_OFFSET])[0] / amplitude

    def held_core(self):
        return [
            "xspiral_p vreg outp 0 zt_spiral",
            "xspiral_n vreg outn 0 zt_spiral",
            "xosc vreg outp outn band0 band1 band2 band3 vctrl en en_core iref 0 zt_osc",
            *self.reference_lines(),
            "",
            "* core on from the operating point, then a kick near the settled swing",
            f"ikick outp outn {KICK}",
            "",
        ]

    def ripple_run(self, name, lines, prefix, offsets):
        time, voltage = self.differential_run(name, lines, prefix, RIPPLE_STEP, RIPPLE_STOP)
        return osc.modulations(time, voltage, offsets, RIPPLE_START, FIT_START)

    # baseband noise

    def tail_noise(self, vreg, code):
        lines = self.preamble(f"zambra-tank model: tail current noise, code {code}")
        lines += self.held_tank(vreg, code, True, "sum", 1, 1,
                                "* tank nodes held at vreg, their summed current read through two ccvs")
        lines.append("")
        lines += self.control_block([
            "op",
            "let tail_current = -(i(vhold_p) + i(vhold_n))",
            "print tail_current",
            f"noise v(sum) vhold_p {NOISE_SWEEP}",
            "rusage",
            "setplot noise1",
            "wrdata tail_noise.txt onoise_spectrum",
        ])
        log = self.run("tail_noise", lines)
        current = printed(log, ["tail_current"])["tail_current"]
        return current, read_noise(self.path("tail_noise.txt"))

    # whole circuit

    def transistor(self, code):
        vdd = self.corner.vdd
        lines = self.preamble(f"zambra-tank model: whole circuit at code {code}", transient=True,
                              top_level=True)
        lines += [
            "",
            f"vsupply vdd_pin 0 {vdd:g}",
            "rsupply vdd_pin vdd 0.5",
            f"vreference vref_pin 0 {REFERENCE_VOLTAGE:g}",
            "rreference vref_pin vref 10k",
            "",
            "* regulator on from the operating point, so it starts settled; tail into the pair at 5 ns",
        ]
        lines += self.controls(code, core_on=True, enable="en_reg", core_step=CORE_ON)
        lines += [
            "",
            "xtop vdd vref vctrl en_reg en_core band0 band1 band2 band3 ck_p ck_n ck_div8 0 zambra_tank",
            "",
            "* tank noise stand-in: 50 uV differential kick as the core turns on",
            "ikick xtop.outp xtop.outn pulse(0 40n 8n 100p 100p 1n 10u)",
            "",
        ]
        lines += self.control_block([
            "save xtop.outp xtop.outn",
            f"tran 2p {TRANSISTOR_STOP:g} 0 10p",
            "rusage",
            "let vdiff = v(xtop.outp) - v(xtop.outn)",
            "wrdata transistor.txt vdiff",
        ], varactor="xtop.xosc.xvaractor")
        self.run("transistor", lines)
        time, (voltage,) = osc.read_transient(self.path("transistor.txt"), 1, TRANSISTOR_STOP)
        frequency = osc.cycle_frequency(time, voltage, TRANSISTOR_START, TRANSISTOR_CYCLES)
        swing = float(np.max(voltage[time >= TRANSISTOR_START]))
        return frequency, swing


def bias_lines(vdd, supply=None, output="iref"):
    """zt_bias feeding zt_osc's iref from vref through its 10 kOhm, as the top level does.

    A deck without a vdd of its own gives zt_bias a quiet supply, so that its runs on vreg
    count vreg's paths alone; the vdd ripple run takes zt_bias with the top level.
    """
    lines = []
    if supply is None:
        supply = "bias_vdd"
        lines.append(f"vbias_supply bias_vdd 0 {vdd:g}")
    return lines + [
        f"vbias_reference bias_reference_pin 0 {REFERENCE_VOLTAGE:g}",
        "rbias_reference bias_reference_pin bias_reference 10k",
        f"xbias {supply} vreg bias_reference en {output} 0 zt_bias",
    ]


def tank_file(code, control):
    return f"tank_code{code}_vctrl{control:g}.txt"


def printed(log, names):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ModelError(f"unreadable value for {match.group(1)}: {line}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError("ngspice printed no " + ", ".join(missing))
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return values


def has_node(netlist, cell, node):
    """Whether a node name appears on a device line inside a subcircuit of the netlist."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith(("*", ".", "+")) and node in words[1:]:
            return True
    return False


def phase_degrees(response):
    return math.degrees(np.angle(response))


def read_noise(path):
    """A .noise spectrum in units per sqrt(Hz), which must lie on OFFSETS."""
    frequency, (density,) = osc.read_wrdata(path, 1, rows=len(OFFSETS))
    if not np.allclose(frequency, OFFSETS, rtol=1e-6):
        raise ModelError(f"{path}: noise frequencies are not the bench's offsets")
    if np.any(density <= 0):
        raise ModelError(f"{path}: noise density is not positive")
    return density


def supply_ripple(vdd):
    """Centre and peak of the vdd ripple, kept inside the supply range."""
    centre = min(max(vdd, SUPPLY_RANGE[0] + SUPPLY_RIPPLE), SUPPLY_RANGE[1] - SUPPLY_RIPPLE)
    return centre, SUPPLY_RIPPLE


def held_top_level():
    """The top level with its regulator taken out and vreg brought to a port.

    The prescaler, its reset inverter and the ck_div8 wire go too. They reach the tank only
    through the buffer's load, and without them the vdd ripple run read K_dir within 2.2% of
    the whole top level at every corner, for two thirds of the CPU.
    """
    text = TOP_LEVEL.read_text()
    header = re.compile(r"^\.subckt zambra_tank ", re.MULTILINE)
    ending = re.compile(r"^\.ends zambra_tank\s*$", re.MULTILINE)
    removed = {
        "regulator replaced by the bench's vreg source": r"^x\S*\s.*\bzt_regulator\s*$",
        "prescaler left out": r"^x\S*\s.*\bzt_prescaler\s*$",
        "prescaler reset left out": r"^x\S*\s+prescaler_rst\s.*$",
        "ck_div8 wire left out": r"^x\S*\s+ck_div8\s.*\bcparasitic\b.*$",
    }
    patterns = [header, ending] + [re.compile(pattern, re.MULTILINE) for pattern in removed.values()]
    for pattern in patterns:
        if len(pattern.findall(text)) != 1:
            raise ModelError(f"{TOP_LEVEL}: expected one line matching {pattern.pattern}")
    text = header.sub(".subckt zambra_tank_held vreg ", text)
    for note, pattern in zip(removed, patterns[2:]):
        text = pattern.sub(f"* {note}", text)
    return ending.sub(".ends zambra_tank_held", text)


def write_periods(path, corner, frequencies):
    lines = [f"# ck_p frequency per band code at vctrl {MID_CONTROL:g} V, "
             f"from model/oscillator.py at corner {corner}"]
    lines += [f"{code} {frequency / 1e9:.5f}e9" for code, frequency in enumerate(frequencies)]
    path.write_text("\n".join(lines) + "\n")


def main():
    corner = Corner.from_environment()
    corner.directory.mkdir(parents=True, exist_ok=True)
    bench = Bench(corner)

    # regulator level with the core as load
    vreg, _ = bench.regulator(0)
    print(f"vreg_v = {vreg:.4f}")

    # tank
    tanks, cells, spirals = bench.tank(vreg)

    # core, from driven runs less the cell's own AC admittance
    runs = []
    for code in DRIVEN_CODES:
        frequency = tanks[(code, MID_CONTROL)].zero_phase()
        driven = bench.driven(vreg, code, frequency)
        reference = cells[(code, MID_CONTROL)](frequency)
        runs.append(osc.CoreRun(code, frequency, np.array(AMPLITUDES), driven - reference))
    core = osc.Core(*runs)

    # oscillation at each code
    solutions = [osc.oscillation(tanks[(code, MID_CONTROL)], core, code) for code in range(osc.CODES)]
    frequencies = [solution.frequency for solution in solutions]

    # search
    code = osc.search(frequencies, "floor")
    code_ceil = osc.search(frequencies, "ceil")
    reachable = osc.reachable_codes(frequencies)
    held = solutions[code]
    tank = tanks[(code, MID_CONTROL)]
    tuning = [osc.oscillation(tanks[(code, control)], core, code).frequency
              for control in (CONTROLS[0], CONTROLS[-1])]

    # supply spur, from the responses at the ripple's frequency
    # the vdd run is the longest and needs only the code, so it runs beside the others
    supply_run = ThreadPoolExecutor(max_workers=1)
    k_dir_future = supply_run.submit(bench.ripple_supply, vreg, code)
    _, rejection, vreg_noise = bench.regulator(code, noise=True)
    f_low, swing_low = bench.push_regulator(vreg, code, vreg - REGULATOR_STEP)
    f_high, swing_high = bench.push_regulator(vreg, code, vreg + REGULATOR_STEP)
    k_reg_static = (f_high - f_low) / (2 * REGULATOR_STEP)
    swing_per_vreg = (swing_high - swing_low) / (2 * REGULATOR_STEP)
    k_reg, k_tail = bench.ripple_core(vreg, code)
    k_dir = k_dir_future.result()
    supply_run.shutdown()
    spur = osc.spur_dbc(abs(k_reg), abs(rejection), abs(k_dir))

    # phase noise at the carrier
    ratios, noise_on, noise_off, noise_balanced = bench.noise(vreg, code, held.frequency, held.amplitude)
    if not all(0.8 < ratio < 1.25 for ratio in ratios):
        raise ModelError("poly resistors make no proper thermal noise in .noise: "
                         f"rhigh {ratios[0]:.3f}, rppd {ratios[1]:.3f} of 4kTR")
    core_noise = float(np.mean(osc.phase_weights(PHASES) * noise_on)) - noise_off
    resistance = tank.parallel_resistance(held.frequency)
    quality = tank.quality(held.frequency)
    spiral = osc.Tank(spirals[(code, MID_CONTROL)])(held.frequency)
    factor = osc.noise_factor(core_noise, resistance, corner.temperature)
    factor_balanced = osc.noise_factor(noise_balanced - noise_off, resistance, corner.temperature)
    leeson = osc.leeson(OFFSETS, held.frequency, quality, resistance, held.amplitude, factor,
                        corner.temperature)

    # baseband noise turned into frequency by the 1 MHz responses
    tail_current, tail_noise = bench.tail_noise(vreg, code)
    vreg_fm = abs(k_reg) * vreg_noise
    tail_fm = abs(k_tail) * tail_noise
    vreg_term = osc.baseband_phase_noise(vreg_fm ** 2, OFFSETS)
    tail_term = osc.baseband_phase_noise(tail_fm ** 2, OFFSETS)
    curve = osc.power_sum_db(leeson, vreg_term, tail_term)
    with open(corner.directory / "phase_noise.csv", "w") as table:
        table.write("offset_hz,phase_noise_dbc_hz,leeson_dbc_hz,vreg_dbc_hz,tail_dbc_hz\n")
        for row in zip(OFFSETS, curve, leeson, vreg_term, tail_term):
            table.write(f"{row[0]:.6g}," + ",".join(f"{level:.2f}" for level in row[1:]) + "\n")

    # whole circuit at the held code
    transistor_frequency, transistor_swing = bench.transistor(code)
    agreement = 100 * abs(held.frequency - transistor_frequency) / transistor_frequency

    print("phase noise is an estimate: Leeson from .noise at phases of the driven cycle, "
          "not a periodic noise analysis, plus the tail's and vreg's noise from .noise through "
          "the 1 MHz responses; the bench's vdd carries no noise")
    figures = [
        ("code", code),
        ("code_ceil", code_ceil),
        ("codes_reachable", len(reachable)),
        ("freq_ghz", held.frequency / 1e9),
        ("freq_ceil_ghz", frequencies[code_ceil] / 1e9),
        ("error_pct", 100 * (held.frequency - osc.TARGET) / osc.TARGET),
        ("swing_vpk", held.amplitude),
        ("band_high_ghz", frequencies[0] / 1e9),
        ("band_low_ghz", frequencies[-1] / 1e9),
        ("freq_vctrl_low_ghz", tuning[0] / 1e9),
        ("freq_vctrl_high_ghz", tuning[1] / 1e9),
        ("k_reg_1mhz_mhz_v", abs(k_reg) / 1e6),
        ("k_reg_1mhz_deg", phase_degrees(k_reg)),
        ("k_reg_static_mhz_v", k_reg_static / 1e6),
        ("swing_per_vreg_v_v", swing_per_vreg),
        ("k_tail_2mhz_mhz_ma", abs(k_tail) / 1e9),
        ("k_tail_2mhz_deg", phase_degrees(k_tail)),
        ("k_dir_1mhz_mhz_v", abs(k_dir) / 1e6),
        ("k_dir_1mhz_deg", phase_degrees(k_dir)),
        ("h_reg_db", 20 * math.log10(abs(rejection))),
        ("spur_dbc", spur),
        ("q_loaded", quality),
        ("spiral_q", -spiral.imag / spiral.real),
        ("r_parallel_ohm", resistance),
        ("noise_factor", factor),
        ("noise_factor_balanced", factor_balanced),
        ("rhigh_noise_ratio", ratios[0]),
        ("rppd_noise_ratio", ratios[1]),
        ("tail_current_ma", tail_current * 1e3),
        ("tail_noise_pa_rthz", tail_noise[0] * 1e12),
        ("tail_fm_noise_hz_rthz", tail_fm[0]),
        ("vreg_noise_nv_rthz", vreg_noise[0] * 1e9),
        ("vreg_fm_noise_hz_rthz", vreg_fm[0]),
        ("phase_noise_leeson_dbc_hz", float(leeson[0])),
        ("phase_noise_vreg_dbc_hz", float(vreg_term[0])),
        ("phase_noise_tail_dbc_hz", float(tail_term[0])),
        ("phase_noise_dbc_hz", float(curve[0])),
        ("transistor_freq_ghz", transistor_frequency / 1e9),
        ("transistor_swing_vpk", transistor_swing),
        ("agreement_pct", agreement),
        ("cpu_total_s", sum(bench.cpu.values())),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("codes a window phase can give: " + " ".join(str(c) for c in reachable))

    # written last, so a table exists only for a bench that ran through
    write_periods(corner.directory / "periods.txt", corner.name, frequencies)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
