"""Equation 3.6 with input parasitics"""

import subprocess
import sys
import tempfile
from pathlib import Path

import sympy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import printed  # noqa: E402

C1, C2, CP, A = sympy.symbols("C1 C2 Cp A", positive=True)

THESIS = ("Biomedical CMOS Image Sensor with 4T Architecture and Bootstrap Dynamic Range Improvement, "
          "Section 3.2.5")
ASSUMPTIONS = (
    "the op-amp is fully differential, outp - outn = A (inp - inn), with no offset",
    "CMFB holds the output common mode at vcm",
    "autozero leaves both inputs and both outputs at vcm, with C2 cleared",
    "switches are ideal, with no charge injection, and the stage settles fully",
    "each input carries Cp to ground, and C_rst and C_sig are both C1",
)

UNIT = 0.14e-12
STAGE = {C1: 4 * UNIT, C2: 2 * UNIT, CP: 0.1e-12}
TABLE_PCT = {60: 0.34, 70: 0.11}
TOLERANCE_PCT = 0.05
RESET = 0.9
SIGNAL = 0.7
VCM = 0.9

DECK = """equation_3_6: switched-capacitor stage around an ideal differential op-amp

.param gain={gain} c1={c1} c2={c2} cp={cp}
Vcm vcm 0 {vcm}
Vrst rst 0 {reset}
Vsig sig 0 {signal}
Vsample sample 0 pwl(0 1 0.9u 1 0.905u 0)
Vaz az 0 pwl(0 1 1u 1 1.005u 0)
Vamp amp 0 pwl(0 0 1.1u 0 1.105u 1)

* Switches are conductances that follow their ramped controls, from 1e-13 S to 1 mS,
* because the sw model's abrupt step stalls the timestep when the crowbar closes.

* sampling and crowbar
Bshr rst plate_rst I = V(rst, plate_rst) * (1e-13 + 1e-3 * V(sample))
Bshs sig plate_sig I = V(sig, plate_sig) * (1e-13 + 1e-3 * V(sample))
Bcrowbar plate_rst plate_sig I = V(plate_rst, plate_sig) * (1e-13 + 1e-3 * V(amp))
Crst plate_rst inn {{c1}}
Csig plate_sig inp {{c1}}

* feedback, autozero and input parasitics
Cfbn inn outp {{c2}}
Cfbp inp outn {{c2}}
Bazn inn outp I = V(inn, outp) * (1e-13 + 1e-3 * V(az))
Bazp inp outn I = V(inp, outn) * (1e-13 + 1e-3 * V(az))
Cpn inn 0 {{cp}}
Cpp inp 0 {{cp}}

* op-amp with its output common mode held at vcm
Eoutp outp vcm inp inn {{gain/2}}
Eoutn outn vcm inn inp {{gain/2}}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20

.control
tran 1n 2u 0 1n
let vd = v(outp) - v(outn)
meas tran vout find vd at=2u
let g = vout / {difference}
set numdgt=10
print g
.endc
.end
"""


def derive():
    """Gain (outp - outn) / (reset - signal) and C_rst's plate step over (reset - signal)."""
    reset, signal, vcm = sympy.symbols("V_reset V_signal V_cm", real=True)
    inn, inp, outp, outn, plate = sympy.symbols("inn inp outp outn plate", real=True)

    # charge at the end of autozero
    before_inn = C1 * (vcm - reset) + CP * vcm
    before_inp = C1 * (vcm - signal) + CP * vcm
    before_plate = C1 * (reset - vcm) + C1 * (signal - vcm)

    # conserve it through amplify
    equations = [
        sympy.Eq(C1 * (inn - plate) + C2 * (inn - outp) + CP * inn, before_inn),
        sympy.Eq(C1 * (inp - plate) + C2 * (inp - outn) + CP * inp, before_inp),
        sympy.Eq(C1 * (plate - inn) + C1 * (plate - inp), before_plate),
        sympy.Eq(outp - outn, A * (inp - inn)),
        sympy.Eq(outp + outn, 2 * vcm),
    ]
    solution = sympy.solve(equations, [inn, inp, outp, outn, plate], dict=True)[0]

    gain = sympy.simplify((solution[outp] - solution[outn]) / (reset - signal))
    step = sympy.simplify((solution[plate] - reset) / (reset - signal))
    return gain, step


def thesis_gain():
    return (C1 / C2) / (1 + (1 + C1 / C2) / A)


def parasitic_gain():
    return (C1 / C2) / (1 + (1 + (C1 + CP) / C2) / A)


def same(first, second):
    return sympy.simplify(first - second) == 0


def gain_error_pct(gain, values):
    """100 (G / (C1/C2) - 1) at the given values."""
    return float(100 * (gain / (C1 / C2) - 1).subs(values))


def simulate(open_loop):
    """Gain of the stage from an ngspice transient with op-amp gain `open_loop`."""
    deck = DECK.format(gain=open_loop, c1=STAGE[C1], c2=STAGE[C2], cp=STAGE[CP], vcm=VCM,
                       reset=RESET, signal=SIGNAL, difference=RESET - SIGNAL)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "equation_3_6.sp"
        path.write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                    timeout=120, cwd=folder)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise RuntimeError(f"ngspice did not run: {error}") from None
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}")
    return read_gain(result.stdout + result.stderr)


def read_gain(log):
    """The gain ngspice printed as `g = value`; an error line or a missing value raises ValueError."""
    errors = [line for line in log.splitlines() if "error" in line.lower() or "failed" in line.lower()]
    if errors:
        raise ValueError(f"ngspice reported: {errors[0].strip()}")
    return printed.read(log, ("g",), "gain")["g"]


def difference_pct(gain, values, simulated):
    """How far the simulated gain lies from `gain` evaluated at `values`, in percent."""
    return 100 * (simulated / float(gain.subs(values)) - 1)


def report(name, passed):
    print(f"  {name}: {'pass' if passed else 'FAIL'}")
    return passed


def main():
    results = []

    # derive the gain
    print("Deriving (outp - outn) / (reset - signal) from the charge at inn, inp and the joined plates")
    print("Assumptions:")
    for assumption in ASSUMPTIONS:
        print(f"  {assumption}")
    gain, step = derive()
    print(f"  gain = {gain}")
    print(f"  C_rst's plate moves by {step} x (reset - signal)")
    results.append(report("gain depends on C1, C2, Cp and A only", gain.free_symbols <= {C1, C2, CP, A}))
    results.append(report("C_rst's plate falls by half the input difference", step == sympy.Rational(-1, 2)))

    # compare with equation 3.6
    print(f"Equation 3.6 ({THESIS}): {thesis_gain()}")
    results.append(report("derived gain at Cp = 0 equals equation 3.6",
                          same(gain.subs(CP, 0), thesis_gain())))
    print(f"Parasitic form: {parasitic_gain()}")
    results.append(report("derived gain equals the parasitic form", same(gain, parasitic_gain())))

    # check the gain error against the table
    print(f"Gain error with C1 = {STAGE[C1] * 1e12:.2f} pF, C2 = {STAGE[C2] * 1e12:.2f} pF, "
          f"Cp = {STAGE[CP] * 1e12:.2f} pF")
    for decibels, table in TABLE_PCT.items():
        values = {**STAGE, A: 10 ** (decibels / 20)}
        exact = gain_error_pct(gain, values)
        term = float(100 * ((1 + (C1 + CP) / C2) / A).subs(values))
        print(f"  {decibels} dB: exact {exact:.4f} %, first-order term {term:.4f} %, table {table:.2f} % low")
        results.append(report(f"{decibels} dB term rounds to the table", round(term, 2) == table))
        results.append(report(f"{decibels} dB exact error within 0.01 % of the table",
                              exact < 0 and abs(abs(exact) - table) < 0.01))

    # Simulate at 40 dB as well, because at 60 dB the Cp term hides inside the tolerance
    for open_loop in (1000, 100):
        print(f"Simulating the stage with ngspice at A = {open_loop}, reset {RESET} V, signal {SIGNAL} V")
        try:
            simulated = simulate(open_loop)
        except (RuntimeError, ValueError) as error:
            print(f"  simulation failed: {error}")
            results.append(report(f"simulation at A = {open_loop}", False))
            continue
        values = {**STAGE, A: open_loop}
        formula = float(gain.subs(values))
        difference = difference_pct(gain, values, simulated)
        print(f"  formula {formula:.7f}, simulation {simulated:.7f}, difference {difference:+.5f} %")
        results.append(report(f"within {TOLERANCE_PCT} %", abs(difference) <= TOLERANCE_PCT))

    failed = results.count(False)
    print(f"{len(results) - failed} of {len(results)} checks passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
