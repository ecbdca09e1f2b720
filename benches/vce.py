# ---------------------------------------------------------------------------
# vce.py: largest HBT collector-emitter voltage, enable and signal
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402

# Save every HBT's collector and emitter through one transient: EN rises at
# 1 us, a 50 MHz burst at 16-18 us, the ambient steps to 200 uA - iamb at
# 22 us and back at 34 us, EN falls at 46 us.
DECK = """* vce: every HBT through enable, ambient steps and disable
.include {header}
{cells}
{channel}
{fixture}
Ven enx 0 PWL(0 0 1u 0 1.01u {{vdd}} 46u {{vdd}} 46.01u 0)
Istep 0 pd PWL(0 0 22u 0 22.01u {step} 34u {step} 34.01u 0)
Iburst 0 pd PULSE(0 20u 16u 1n 1n 9n 20n 100)
.option method=gear reltol=1e-4
.control
set num_threads=1
save {saves}
tran 5n 56u 0 10n
wrdata vce.txt {vectors}
.endc
.end
"""

T_SETTLED = (12e-6, 15.5e-6)   # enabled and settled, before the burst
I_STEP_TO = 2e-4                # the ambient's other level, A
I_OVERLOAD = 1e-3               # largest overload ambient, A


def ambient_step(iamb):
    """Amplitude of the step source that takes the ambient from iamb to
    200 uA - iamb: +200 uA from 0 (light on), -200 uA from 200 uA (light
    off). An overload above 200 uA, up to 1 mA, is switched off: the step
    is -iamb. Any other iamb fails."""
    if not 0 <= iamb <= I_OVERLOAD:
        raise gb.MeasureError("ambient %g A is outside 0..%g A" % (iamb, I_OVERLOAD))
    if iamb > I_STEP_TO:
        return -iamb
    return (I_STEP_TO - iamb) - iamb


def main():
    work, header, cells_text = gb.signoff_inputs()
    iamb = float(gb.env("SIGNOFF_IAMB"))
    channel = gb.channel_text()
    fixture = gb.fixture_text(iamb)

    # every HBT of the IP, and the load pair
    hbtb = gb.dut_hbts(cells_text, channel, fixture, base=True)
    hbts = [(n, c, e) for n, c, _, e in hbtb]
    load = [("XQLp", "vnext", "ltail"), ("XQLn", "vnext", "ltail")]
    devices = hbtb + [(n, c, "outp" if n == "XQLp" else "outn", e) for n, c, e in load]
    nodes = gb.saved_nodes(devices)
    saves = gb.save_list(nodes)

    # transient
    deck = DECK.format(header=header, cells=cells_text, channel=channel, fixture=fixture,
                       step="%g" % ambient_step(iamb), saves=saves, vectors=saves)
    gb.run_ngspice(deck, work, "vce")
    t, waves = gb.read_waves(os.path.join(work, "vce.txt"), nodes)

    # largest VCE anywhere
    names, vc, vb, ve = gb.terminal_records(hbtb, waves)
    vmax, dmax, tmax = gb.peak_vce(names, vc, ve, t)
    print("vce_max at %s, t = %.3f us" % (dmax, tmax * 1e6))
    gb.report("vce_max_v", vmax)

    # smallest VCE of the HBTs that conduct while enabled and settled, for
    # saturation; one that is off (a clamp) is left out
    win = (t >= T_SETTLED[0]) & (t <= T_SETTLED[1])
    if win.sum() < 10:
        raise gb.MeasureError("the settled window holds too few points")
    vmin, dmin = gb.vce_min_conducting(names, vc[:, win], vb[:, win], ve[:, win])
    print("vce_min_enabled at %s" % dmin)
    gb.report("vce_min_enabled_v", vmin)

    # next-stage replica, apart from the IP's
    lnames, lvc, lve = gb.terminal_records(load, waves)
    lmax, _, _, _ = gb.vce_extremes(lnames, lvc[:, win], lve[:, win])
    gb.report("vce_load_v", lmax)


if __name__ == "__main__":
    gb.main_guard(main)
