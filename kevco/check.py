"""Channel, power and start-up check with the step-limited PSP build."""

import argparse
import concurrent.futures
import os
import sys
import threading
import time
import tomllib
from pathlib import Path

from . import agreement, counts, linefit, loop, loop_agreement, loop_model, model, posts, power_down, settle, spice

ROOT = spice.ROOT
LIMITS = ROOT / "signoff/kevco.limits.toml"
LOOP_LIMITS = ROOT / "signoff/kevco_loop.limits.toml"
POWER_LIMITS = ROOT / "signoff/kevco_power.limits.toml"
PENDING = ROOT / "signoff/pending"
OUT = ROOT / "build/channel-check"
CHANNEL = ROOT / "benches/channel.sp"
POWER = ROOT / "benches/power.sp"
RESET = ROOT / "benches/channel_reset.sp"
STARTUP = ROOT / "benches/startup_core.sp"
LOOP_WINDOW = loop_agreement.DECK
LOOP_STARTUP = ROOT / "benches/loop_startup.sp"
COUNTER_WAKE = ROOT / "benches/counter_wake.sp"
AGREEMENT = agreement.DECK
RESET_CORNER, RESET_INPUT = "ss_cold", 0.1

# The bench that this check runs for each figure of a row that it can stand in for
BENCHES = {"channel.mid_error_counts": "channel", "power.power_uw": "power", "agreement.freq_error_pct": "agreement",
           "startup_core.settle_us": "startup_core", "loop_window.count_error_counts": "loop_window",
           "loop_window.power_uw": "loop_window", "loop_startup.id_error_pct": "loop_startup",
           "loop_startup.copy_error_pct": "loop_startup", "loop_window.density_error_pct": "loop_window",
           "loop_window.lf_error_pct": "loop_window", "counter_wake.rail_up_us": "counter_wake",
           "counter_wake.stray_outputs": "counter_wake"}

# CPU limits that only catch a run that hangs; a window took 12 to 18 CPU-min in the CI run of
# 024e1fa, a loop window up to 22 and the power deck about 1
WINDOW_CPU_MINUTES = 90
POWER_CPU_MINUTES = 20
AGREEMENT_CPU_MINUTES = 40
STARTUP_CPU_MINUTES = 10
LOOP_WINDOW_CPU_MINUTES = 180
LOOP_STARTUP_CPU_MINUTES = 60
COUNTER_WAKE_CPU_MINUTES = 30

# The loop window's agreement figures, each with the name that loop_agreement.errors gives it
LOOP_AGREEMENT_FIGURES = {"loop_window.density_error_pct": "density_khz", "loop_window.lf_error_pct": "lf_v"}

# The job that runs the loop model's block runs in place of a deck
LOOP_BLOCKS = "loop model block runs"


class CheckError(RuntimeError):
    """A run or a post of the check failed."""


def tool_lines(pending):
    """(line number, key, key split at its colons) of every 'tool:' row of the pending list."""
    for number, line in enumerate(pending.read_text().splitlines(), 1):
        words = line.split(None, 1)
        if words and not words[0].startswith("#") and len(words) == 2 and words[1].startswith("tool:"):
            yield number, words[0], words[0].split(":")


def tool_rows(pending=PENDING, limits=LIMITS, loop_limits=LOOP_LIMITS, power_limits=POWER_LIMITS):
    """The rows of signoff/kevco.toml, signoff/kevco_loop.toml and signoff/kevco_power.toml that the
    'tool:' rows of the pending list name.

    signoff cannot judge these rows, so this check stands in for each of them. A 'tool:' row that
    names anything else has no stand-in here and is refused, so that it cannot pass unjudged."""
    configurations = {"kevco": limits, "kevco_loop": loop_limits, "kevco_power": power_limits}
    rows_of = {}
    found = []
    for number, name, key in tool_lines(pending):
        if len(key) == 3 and key[0] in configurations and key[0] not in rows_of:
            rows_of[key[0]] = {row["name"]: row for row in tomllib.loads(configurations[key[0]].read_text())["spec"]}
        if len(key) != 3 or key[1] != "spec" or key[2] not in rows_of.get(key[0], {}):
            raise CheckError(f"{pending.name} line {number}: the 'tool:' row {name} names no row of "
                             f"signoff/kevco.toml, signoff/kevco_loop.toml or signoff/kevco_power.toml, so no run "
                             f"of this check stands in for it")
        row = rows_of[key[0]][key[2]]
        if row.get("figure") not in BENCHES:
            raise CheckError(f"{pending.name} line {number}: the 'tool:' row {name} has the figure "
                             f"{row.get('figure')}, which no run of this check gives")
        if row not in found:
            found.append(row)
    return found


def corner_names(row):
    """The corners that the row itself lists.

    The limits hold corners that some rows leave out, so a row without its own list is refused
    rather than run at every corner. core_startup is the exception: it lists no corners because
    signoff runs it at every corner of the limits, and so does this check."""
    if BENCHES.get(row.get("figure")) == "startup_core":
        return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    corners = row.get("corners")
    if not corners or not all(isinstance(name, str) for name in corners):
        raise CheckError(f"the locked row {row.get('name', '?')} lists no corners")
    return list(corners)


def bench_corners(rows, bench):
    """The corners of every row whose figure the bench gives, each once."""
    found = [corner for row in rows if BENCHES[row["figure"]] == bench for corner in corner_names(row)]
    return list(dict.fromkeys(found))


def by_supply(corners):
    return sorted(corners, key=lambda name: -spice.corner(name)["vdd"])


def windows(rows):
    """(corner, input) of every channel window: all three inputs at each corner of a channel row,
    and the reset-pulse window's reference from rest at its own corner and input."""
    found = [(corner, vin) for corner in by_supply(bench_corners(rows, "channel")) for vin in reversed(posts.CHANNEL_INPUTS)]
    if (RESET_CORNER, RESET_INPUT) not in found:
        found.append((RESET_CORNER, RESET_INPUT))
    return found


# CPU-s of each run with the step-limited build, used only to start the longest runs first. A
# label takes the figure of its longest matching prefix, so that a corner or an input without a
# figure of its own takes its kind's largest and starts early rather than late.
# The ss_cold channel windows are the CI run of 024e1fa's, 1035 CPU-s at 0.4 V and 704 at 0.1 V,
# with 0.25 V between them. The ff_hot windows are nine tenths of them, the ratio of signoff's
# ff_hot deck to the ss_cold stand-in windows in the CI run of b484d39, and the reset-pulse window
# is 1.06 times its reference window, as there. The loop windows at 0.4 V are 024e1fa's largest
# stand-in window, 1280 CPU-s, since both took 1.27 times the ss_cold channel window at 0.4 V
# side by side (the cost table, section "Channel window profile"), and those at 0.1 V take
# b484d39's ratio of 0.61 to them. The short runs keep their figures from the CI runs of c23ce69
# and 764289f, times 1.21 (the power-down's 1.115 and the temperature mode's 1.087) where they
# hold the channel deck. The counter's wake took 356 to 422 CPU-s at
# its three corners by hand, with seven other runs beside it.
EXPECTED_CPU_SECONDS = {
    "loop window": 1280, "loop window ss_cold 0.1 V": 790, "loop window ff_hot 0.1 V": 790,
    "channel": 1035, "channel ss_cold 0.25 V": 860, "channel ss_cold 0.1 V": 704,
    "channel ff_hot 0.4 V": 945, "channel ff_hot 0.25 V": 785, "channel ff_hot 0.1 V": 645,
    "reset pulse": 750, "power": 97, "agreement": 133, LOOP_BLOCKS: 60, "model block runs": 100,
    "loop startup": 145, "startup": 30, "counter wake": 400}


def expected_cost(job):
    kind = max((name for name in EXPECTED_CPU_SECONDS if job[0].startswith(name)), key=len, default=None)
    if kind is None:
        raise CheckError(f"no expected cost for the run {job[0]}")
    return EXPECTED_CPU_SECONDS[kind]


def longest_first(found):
    """The runs in order of their expected cost, the longest first, and in plan order where two are equal."""
    return sorted(found, key=lambda job: -expected_cost(job))


def jobs(rows):
    """(label, deck, corner, folder, params, init, outputs, CPU minutes) of every run, longest first.

    Each 'tool:' row gets the runs of signoff's own bench at its corners and nothing more. The
    reset-pulse window and its window from rest are the one check beside them."""
    found = loop_jobs(rows)
    for corner in bench_corners(rows, "power"):
        found.append((f"power {corner}", POWER, corner, OUT / f"power_{corner}", {}, [], ["power.txt"], POWER_CPU_MINUTES))
    found.append((f"reset pulse {RESET_CORNER} {RESET_INPUT:g} V", RESET, RESET_CORNER, OUT / "channel_reset", {}, [],
                  ["channel_reset.txt"], WINDOW_CPU_MINUTES))
    for corner, vin in windows(rows):
        found.append((f"channel {corner} {vin:g} V", CHANNEL, corner, OUT / f"channel_{corner}_{vin:g}", {},
                      [f"set inputs = ( {vin:g} )"], [f"channel_{vin:g}.txt"], WINDOW_CPU_MINUTES))
    for corner in by_supply(bench_corners(rows, "agreement")):
        for vin in agreement.INPUTS:
            found.append((f"agreement {corner} {vin:g} V", AGREEMENT, corner, agreement_folder(corner, vin), {},
                          [f"set inputs = ( {vin:g} )"], [f"agreement_{vin:g}.txt"], AGREEMENT_CPU_MINUTES))
        found.append((f"model block runs {corner}", None, corner, OUT / f"blocks_{corner}", {}, [], [], None))
    for corner in bench_corners(rows, "counter_wake"):
        found.append((f"counter wake {corner}", COUNTER_WAKE, corner, OUT / f"counter_wake_{corner}", {}, [],
                      ["counter_wake.txt"], COUNTER_WAKE_CPU_MINUTES))
    for corner, tramp, vin in startup_runs(rows):
        found.append((f"startup {corner} {tramp:g} s {vin:g} V", STARTUP, corner, startup_folder(corner, tramp, vin),
                      {"tramp": tramp, "vin": vin}, [], ["startup_core.txt"], STARTUP_CPU_MINUTES))
    return longest_first(found)


def loop_jobs(rows):
    """The loop mode's runs: its windows at both input ends with the loop model's block runs, and
    its start-up from the open mode, at their rows' corners."""
    found = []
    for corner in bench_corners(rows, "loop_window"):
        found += [(f"loop window {corner} {vin:g} V", LOOP_WINDOW, corner, loop_window_folder(corner, vin), {"vin": vin},
                   [], ["loop_window.txt"], LOOP_WINDOW_CPU_MINUTES) for vin in loop_agreement.INPUTS]
        found.append((f"{LOOP_BLOCKS} {corner}", LOOP_BLOCKS, corner, OUT / f"loop_blocks_{corner}", {}, [], [], None))
    found += [(f"loop startup {corner}", LOOP_STARTUP, corner, OUT / f"loop_startup_{corner}", {}, [], [],
               LOOP_STARTUP_CPU_MINUTES) for corner in bench_corners(rows, "loop_startup")]
    return found


def loop_window_folder(corner, vin):
    return OUT / f"loop_window_{corner}_{vin:g}"


def startup_runs(rows):
    """(corner, ramp, input) of every start-up run of a startup row, at each of its corners and points."""
    found = []
    for row in rows:
        if BENCHES[row["figure"]] != "startup_core":
            continue
        points = row.get("at", {})
        if not points.get("tramp") or not points.get("vin"):
            raise CheckError(f"the locked row {row['name']} gives no ramps or inputs")
        found += [(corner, float(tramp), float(vin)) for corner in corner_names(row) for tramp in points["tramp"]
                  for vin in points["vin"]]
    return list(dict.fromkeys(found))


def startup_folder(corner, tramp, vin):
    return OUT / f"startup_{corner}_{tramp:g}_{vin:g}"


def simulate(job):
    label, deck, corner, folder, params, init, outputs, minutes = job
    print(f"channel-check: {label} starts in {folder.relative_to(ROOT)}", flush=True)
    if deck is None:
        return model.block_runs(corner, folder, spice.DRAWN, None, "limited")
    if deck == LOOP_BLOCKS:
        return loop_model.block_runs(corner, folder, spice.DRAWN, None, "limited")
    return spice.run(deck, corner, folder, "limited", params, outputs, minutes * 60, init=init, cells=spice.DRAWN)


def judge(row, value, where):
    low, high = row.get("min"), row.get("max")
    met = (low is None or value >= low) and (high is None or value <= high)
    bound = f"at most {high:g}" if high is not None else f"at least {low:g}"
    print(f"channel-check: {row['name']} at {where}: {value:.4f} {row['unit']} ({bound}), {'met' if met else 'MISSED'}",
          flush=True)
    return met


def channel_corner(corner, vdd):
    files = {vin: window_file(corner, vin) for vin in posts.CHANNEL_INPUTS}
    for path in files.values():
        counts.steady_start(path.parent / "run.log")
    return posts.channel_figures(files, vdd)


def power_corner(corner, vdd):
    """The power deck's analog supply with the routed counter's power in the open mode added, from the post."""
    return posts.power(OUT / f"power_{corner}", vdd)["power_uw"]


def agreement_folder(corner, vin):
    return OUT / f"agreement_{corner}_{vin:g}"


def agreement_file(corner, vin):
    return agreement_folder(corner, vin) / f"agreement_{vin:g}.txt"


def window_file(corner, vin):
    return OUT / f"channel_{corner}_{vin:g}" / f"channel_{vin:g}.txt"


def transistor_frequencies(corner):
    """{input: FM frequency} over the whole periods of each agreement run at corner, as signoff's bench times them."""
    found = {}
    for vin in agreement.INPUTS:
        counts.steady_start(agreement_folder(corner, vin) / "run.log")
        found[vin] = model.fm_frequency(agreement_file(corner, vin), agreement.BENCH_PERIODS)
    return found


def agreement_corner(corner, parameters):
    """The model's FM-edge frequency against the transistors' at corner, and the inputs at which
    the model's ones of SD miss the channel's over the same clocks, as signoff's bench compares them."""
    error, runs = agreement.compare(parameters, transistor_frequencies(corner), OUT / f"blocks_{corner}" / "model")
    vdd = spice.corner(corner)["vdd"]
    misses = agreement.ones_misses(runs, {vin: agreement.run_ones(agreement_file(corner, vin), vdd)
                                          for vin in agreement.INPUTS})
    print(f"freq_error_pct = {error:.4f}")
    return error, misses


def reset_pulse(rest_count, vdd):
    """The window after a reset pulse must count as the window from rest does."""
    counts.steady_start(OUT / "channel_reset" / "run.log")
    count = posts.channel_window(OUT / "channel_reset" / "channel_reset.txt", vdd, RESET_INPUT)
    same = count == rest_count
    print(f"channel-check: the window after a 1 us reset pulse at {RESET_CORNER}, {RESET_INPUT:g} V counts {count}, "
          f"the window from rest {rest_count}: {'the same' if same else 'DIFFERENT'}", flush=True)
    return same


def startup_corner(row, corner):
    """The longest settling time of a startup row's runs at corner, in us, refused where a run gives no figure."""
    found = []
    for name, tramp, vin in startup_runs([row]):
        if name != corner:
            continue
        try:
            found.append(settle.post("startup_core", startup_folder(corner, tramp, vin)) * 1e6)
        except settle.NoFigure as reason:
            raise CheckError(f"startup at {corner}, {tramp:g} s ramp, {vin:g} V: no figure, because {reason}") from None
        except settle.SettleError as error:
            raise CheckError(f"startup at {corner}, {tramp:g} s ramp, {vin:g} V: {error}") from None
    return max(found)


def judge_row(row, corner, fitted):
    """Misses of one row at one corner, judged from this check's runs."""
    vdd = spice.corner(corner)["vdd"]
    bench = BENCHES[row["figure"]]
    misses = []
    if bench == "channel":
        _, value = channel_corner(corner, vdd)
    elif bench == "power":
        value = power_corner(corner, vdd)
    elif bench == "startup_core":
        value = startup_corner(row, corner)
    elif bench == "loop_window" and row["figure"] in LOOP_AGREEMENT_FIGURES:
        value = loop_agreement_corner(corner, fitted)[LOOP_AGREEMENT_FIGURES[row["figure"]]]
    elif bench == "loop_window":
        window = loop_window_folder(corner, loop_agreement.COUNTED_INPUT)
        value = loop.window_result(window, vdd, loop_agreement.COUNTED_INPUT)[row["figure"].split(".")[1]]
    elif bench == "loop_startup":
        value = loop.startup_result(OUT / f"loop_startup_{corner}")[1][row["figure"].split(".")[1]]
    elif bench == "counter_wake":
        value = counter_wake_corner(corner, vdd)[row["figure"].split(".")[1]]
    else:
        if corner not in fitted:
            raise CheckError(f"the model's block runs at {corner} gave no parameters")
        value, ones = agreement_corner(corner, fitted[corner])
        misses += [f"the model's ones of SD at {corner}, {vin:g} V" for vin in ones]
    return misses + ([] if judge(row, value, corner) else [f"{row['name']} at {corner}"])


def counter_wake_corner(corner, vdd):
    """The counter wake's figures at corner, refused where the post gives none."""
    folder = OUT / f"counter_wake_{corner}"
    try:
        rail_up_us, strays = power_down.counter_wake(folder, vdd)
    except settle.NoFigure as reason:
        raise CheckError(f"counter wake at {corner}: no figure, because {reason}") from None
    except (power_down.PowerDownError, settle.SettleError) as error:
        raise CheckError(f"counter wake at {corner}: {error}") from None
    return {"rail_up_us": rail_up_us, "stray_outputs": strays}


def loop_agreement_corner(corner, fitted):
    """The loop model's agreement errors at corner, from this check's runs, kept for the other row."""
    if ("loop errors", corner) not in fitted:
        if ("loop", corner) not in fitted:
            raise CheckError(f"the loop model's block runs at {corner} gave no parameters")
        vdd = spice.corner(corner)["vdd"]
        parameters = fitted[("loop", corner)]
        transistors = {vin: loop_agreement.transistor_figures(loop_window_folder(corner, vin), vdd, parameters, vin)
                       for vin in loop_agreement.INPUTS}
        found = loop_agreement.compare(parameters, transistors, OUT / f"loop_blocks_{corner}" / "model")
        loop_agreement.report(found)
        fitted[("loop errors", corner)] = found
    return fitted[("loop errors", corner)]


class Cores:
    """How many runs may go at once: the jobs given, the cores that other parts of CI hand over as
    they end, each written as a number on a line of its own to the file given, and, where idle is
    set, one more run whenever the machine left a whole core idle on average over a minute since
    the last start. A shorter look would take the cores that signoff leaves between two runs, and
    at CI's start before its configurations have started theirs, which signoff then takes back."""

    def __init__(self, jobs, more=None, most=None, poll_seconds=5.0, idle=None, idle_seconds=60.0):
        self.jobs = max(1, jobs)
        self.more = more
        self.most = max(self.jobs, most or os.cpu_count() or 1)
        self.poll_seconds = poll_seconds
        self.idle = idle
        self.idle_seconds = idle_seconds
        self.since = None
        self.idle_starts = 0
        self.running = 0
        self.condition = threading.Condition()

    def allowed(self):
        handed = 0
        if self.more is not None:
            try:
                text = self.more.read_text()
            except FileNotFoundError:
                text = ""
            for line in text.splitlines():
                if line.strip():
                    try:
                        handed += max(0, int(line))
                    except ValueError:
                        raise CheckError(f"{self.more}: the line {line!r} is not a number of cores") from None
        return min(self.most, self.jobs + handed)

    def idle_core(self):
        """Whether a whole core stood idle on average from the last start, or the last look that
        found none, until now. A look shorter than idle_seconds is kept open."""
        if self.idle is None:
            return False
        now = self.idle()
        if self.since is None or now[0] - self.since[0] < self.idle_seconds:
            if self.since is None:
                self.since = now
            return False
        idle_cores = (now[1] - self.since[1]) / (now[0] - self.since[0])
        self.since = now
        return idle_cores >= 1.0

    def acquire(self):
        with self.condition:
            while True:
                allowed = self.allowed()
                if self.running < allowed or (self.running < self.most and self.idle_core()):
                    if self.running >= allowed:
                        self.idle_starts += 1
                    self.running += 1
                    self.since = None
                    return
                self.condition.wait(self.poll_seconds)

    def release(self):
        with self.condition:
            self.running -= 1
            self.condition.notify_all()


def machine_idle(stat=Path("/proc/stat")):
    """(seconds, idle core-seconds) since boot, from the kernel's CPU times; idle counts idle and iowait."""
    try:
        fields = stat.read_text().split("\n", 1)[0].split()
    except OSError as error:
        raise CheckError(f"cannot read the CPU times: {error}") from None
    if not fields or fields[0] != "cpu" or len(fields) < 6:
        raise CheckError(f"{stat}: the first line is not the CPU times")
    ticks = os.sysconf("SC_CLK_TCK")
    return time.monotonic(), (int(fields[4]) + int(fields[5])) / ticks


def run_all(every, cores):
    """Run every job, longest first, as many at once as the cores allow. Returns their outcomes in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.most) as pool:
        futures = []
        for job in every:
            # Wait for a place before the next job is handed to the pool, so that the jobs start in order
            cores.acquire()
            futures.append(pool.submit(_attempt, cores, job))
        return [future.result() for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the channel and power decks with the step-limited PSP build "
                                     "for every 'tool:' row of the pending list.")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--more-cores", type=lambda text: ROOT / text, default=None,
                        help="a file to which other parts of CI append the cores that they hand over as they end")
    parser.add_argument("--take-idle-cores", action="store_true",
                        help="start one more run whenever a whole core stood idle on average over a minute since the last start")
    parser.add_argument("--pending", type=lambda text: ROOT / text, default=PENDING, help="the pending list")
    parser.add_argument("--plan", action="store_true", help="print the runs in the order they start, and run none")
    args = parser.parse_args(argv)
    try:
        rows = tool_rows(args.pending)
        every = jobs(rows)
    except (CheckError, spice.SpiceError, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"channel-check: could not plan the runs: {problem}", file=sys.stderr)
        print("channel-check: 0 missed, 1 failed to run or read: CHANNEL-CHECK FAIL")
        return 1
    names = ", ".join(f"{row['name']} ({', '.join(corner_names(row))})" for row in rows) or "none"
    print(f"channel-check: stands in for the 'tool:' rows {names}", flush=True)
    more = f", and more as other parts of CI hand over cores in {args.more_cores.name}" if args.more_cores else ""
    more += ", and one more whenever a core stands idle" if args.take_idle_cores else ""
    print(f"channel-check: {len(every)} runs, longest first, {args.jobs} at a time{more}", flush=True)
    for place, job in enumerate(every, 1):
        print(f"channel-check: {place:2d}. {job[0]}, about {expected_cost(job)} CPU-s", flush=True)
    if args.plan:
        print(f"channel-check: about {sum(expected_cost(job) for job in every) / 60:.1f} CPU-min in all; no run started")
        return 0

    # Run every deck
    failures = []
    fitted = {}
    cores = Cores(args.jobs, args.more_cores, idle=machine_idle if args.take_idle_cores else None)
    started = time.monotonic()
    try:
        outcomes = run_all(every, cores)
    except CheckError as problem:
        print(f"channel-check: {problem}", file=sys.stderr)
        print("channel-check: 0 missed, 1 failed to run or read: CHANNEL-CHECK FAIL")
        return 1
    for job, outcome in zip(every, outcomes):
        if isinstance(outcome, Exception):
            failures.append(f"{job[0]}: {outcome}")
            print(f"channel-check: {job[0]} FAILED: {outcome}", file=sys.stderr, flush=True)
        elif isinstance(outcome, model.Parameters):
            fitted[job[2]] = outcome
        elif isinstance(outcome, loop_model.LoopParameters):
            fitted[("loop", job[2])] = outcome
    idle = f", {cores.idle_starts} of them started on idle cores" if args.take_idle_cores else ""
    print(f"channel-check: every run ended after {(time.monotonic() - started) / 60:.1f} min{idle}", flush=True)

    # Judge the rows
    missed = []
    judged = (CheckError, agreement.AgreementError, loop_agreement.AgreementError, loop_model.LoopModelError,
              model.ModelError, posts.PostError, counts.WaveformError, linefit.FitError, loop.LoopError, OSError)
    for row in rows:
        for corner in corner_names(row):
            try:
                missed += judge_row(row, corner, fitted)
            except judged as problem:
                failures.append(f"{row['name']} at {corner}: {problem}")
    try:
        vdd = spice.corner(RESET_CORNER)["vdd"]
        if not reset_pulse(posts.channel_window(window_file(RESET_CORNER, RESET_INPUT), vdd, RESET_INPUT), vdd):
            missed.append("reset pulse window")
    except (posts.PostError, counts.WaveformError, OSError) as problem:
        failures.append(f"reset pulse: {problem}")

    # Report
    for line in failures:
        print(f"channel-check: could not judge {line}", file=sys.stderr)
    verdict = "FAIL" if failures or missed else "PASS"
    print(f"channel-check: {len(missed)} missed, {len(failures)} failed to run or read: CHANNEL-CHECK {verdict}")
    return 1 if failures or missed else 0


def _attempt(cores, job):
    """The outcome of one run, or the error that stopped it, with its place given back to the cores."""
    try:
        return simulate(job)
    except (spice.SpiceError, model.ModelError, loop_model.LoopModelError, CheckError, OSError) as error:
        return error
    finally:
        cores.release()


if __name__ == "__main__":
    sys.exit(main())
