"""Characterisation runs of one cell at one corner"""

import deck
import ngspice
import search
import waveform

LEAD = 50e-12
AFTER = 0.5e-9
QUICK = 50e-12
RESOLUTION = 5e-12
FIRST_BRACKET = (-0.6e-9, 1.4e-9)
NEIGHBOUR_HALF_WIDTH = 40e-12
WIDENINGS = 4
SWEEP_STEPS = 5
SETTLE_ATTEMPTS = 3
TIMED = 1e-4

# Walks to a state pause this long after each step's edges, and step at most WALK_STEP.
PAUSE = 2e-9
WALK_STEP = 20e-12

# At a CLK slew of 2.5 ns, steps of up to 100 ps put a CLK to Q delay 2.4 ps early, and 5 ps steps agreed
# with 1 ps steps within 0.4 ps.
ARC_STEP = 5e-12

# Q's excursion in a walk is a peak. At 0.4364 ns and ff_hot, steps of up to 100 ps read it as 0.098 of VDD
# where 5 ps steps read 0.103 and 1 ps steps 0.106.
SWEEP_STEP = 5e-12

# A node's end level against its quarter moves by about 1 mV per ps of setup or hold, and steps of up
# to 100 ps moved a limit by as much as 10 ps.
TRIAL_STEP = 10e-12

# Trials in one deck when a table is tried between its slews
MIDPOINT_TRIALS = 48

# A Liberty figure may differ from what the cell does by 5% or 2 ps, whichever is greater.
ALLOWED_SHARE = 0.05
ALLOWED_FLOOR = 2e-12


def steps(width):
    """Halvings that bring a bracket of this width to the resolution."""
    count = 0
    while width / 2 ** count > RESOLUTION:
        count += 1
    return count


def settle(load):
    """Time allowed for the output after its input edge ends."""
    return 0.4e-9 + 12e3 * load


def slowest(edges):
    """The (delay, transition, energy) of greatest delay."""
    return search.worst(edges, key=lambda edge: edge[0])


def edge_name(level):
    return "rise" if level else "fall"


def allowance(value):
    """How far a Liberty figure of this value may differ from what the cell does."""
    return max(ALLOWED_SHARE * abs(value), ALLOWED_FLOOR)


def at_level(pin, level):
    """A pin at a level, as a Liberty when condition writes it."""
    return pin if level else f"!{pin}"


class Characterisation:
    """The runs of one cell at one corner."""

    def __init__(self, bench, droop=None, starts=None):
        self.bench, self.recipe, self.vdd = bench, bench.recipe, bench.corner.vdd
        self.droop, self.starts = droop, starts or {}
        self.excursions = {}

    def copy(self, state, edges, load, end):
        """A copy that starts from the state's walked net voltages where they are known."""
        return deck.Copy(state, edges, load, end, self.starts.get(state.name))

    # Allowed droop

    def allowed_droop(self):
        """{(node, level): volts} from each reader's DC transfer."""
        transfers = self.bench.transfers("transfer")
        self.droop = {(node, level): search.allowed_droop(*transfers[node], level, self.vdd)
                      for node in transfers for level in (0, 1)}
        return self.droop

    # States

    def walked(self, state, slews):
        """(start state, edges, end) of a copy that walks to state from a DC operating point at its walk's first step.

        slews gives each input's edges their slew. Each step's edges start PAUSE after the last step's
        have ended, and the copy ends PAUSE after its last edge.
        """
        recipe = self.recipe
        moves = [dict(word.split("=") for word in step.split()) for step in state.walk]
        levels = {pin: int(level) for pin, level in moves[0].items()}
        if recipe.kind == "flip_flop":
            # Q is unknown until the first active edge. The copy starts in the state with the clock
            # inactive and Q already at the D that the first edge samples, so that it starts at rest on
            # the recipe's levels and the first edge writes no new level into the floating stage-3 output.
            if set(levels) != set(recipe.inputs) or levels[recipe.clock] != recipe.inactive_level:
                raise search.JudgementError(f"state {state.name} walk does not start with the clock inactive and every input set")
        elif set(levels) != set(recipe.inputs) or levels[recipe.enable] != recipe.active_level:
            raise search.JudgementError(f"state {state.name} walk does not start transparent with every input set")
        begin = recipe.state(**{**levels, recipe.output: levels[recipe.data]})
        edges, time = [], LEAD + PAUSE
        for move in moves[1:]:
            moved = [pin for pin, level in move.items() if int(level) != levels[pin]]
            for pin in moved:
                edges.append((pin, time + deck.ramp(slews[pin]) / 2, slews[pin]))
                levels[pin] = 1 - levels[pin]
            time += max((deck.ramp(slews[pin]) for pin in moved), default=0.0) + PAUSE
        return begin, edges, time

    def reached(self, states, copies, waves):
        """Net voltages at the end of each walk, which must end in its state."""
        recipe, found = self.recipe, []
        for state, copy, wave in zip(states, copies, waves):
            final = {net: waveform.value_at(wave["time"], values, copy.end) for net, values in wave.items() if net != "time"}
            passed, why = search.judge(final, {recipe.output: state.pins[recipe.output]}, recipe.storage_levels(state), self.vdd, self.droop)
            if not passed:
                raise search.JudgementError(f"state {state.name}: its walk ends with {why}")
            found.append({net: volts for net, volts in final.items() if net not in ("VDD", "VSS", *recipe.inputs)})
        return found

    def check_states(self):
        """Walk to every state of the recipe from a DC operating point, compare its levels and keep its net voltages.

        The walked voltages, with what clock edges leave on floating nodes, are the .ic values from
        which every later copy starts, but those of the arcs and the CLK slew sweep, which walk again.
        """
        states, quick, copies = list(self.recipe.states.values()), {pin: QUICK for pin in self.recipe.inputs}, []
        for state in states:
            begin, edges, end = self.walked(state, quick)
            copies.append(deck.Copy(begin, edges, 1e-15, end))
        waves = self.bench.run("states", copies, step=WALK_STEP, every_net=True)
        self.starts = {state.name: volts for state, volts in zip(states, self.reached(states, copies, waves))}
        return self.starts

    def history_starts(self, name, states, pin, slew, sharpest):
        """Walked net voltages of each state before an edge of pin at slew, as {(state name, history): volts}.

        In the sharp history every edge of the walk takes the sharpest slew. In the other the walk's edges
        of pin take slew, as one clock or data net gives them all in use. A walk with no edge of pin, or a
        slew that is the sharpest, has the sharp history alone.
        """
        sharp = {input_pin: sharpest for input_pin in self.recipe.inputs}
        keys, copies = [], []
        for state in states:
            for history, slews in (("sharp", sharp), ("slew", {**sharp, pin: slew})):
                begin, edges, end = self.walked(state, slews)
                if history == "slew" and (slew == sharpest or not any(edge[0] == pin for edge in edges)):
                    continue
                keys.append((state, history))
                copies.append(deck.Copy(begin, edges, 1e-15, end))
        waves = self.bench.run(name, copies, step=WALK_STEP, every_net=True)
        found = self.reached([state for state, _ in keys], copies, waves)
        return {(state.name, history): volts for (state, history), volts in zip(keys, found)}

    # Delay, transition and energy

    def arc_start(self, pin, level):
        """The state from which an edge of pin moves the output to level, open for the data and holding for the enable."""
        recipe = self.recipe
        return recipe.open_state(1 - level) if pin == recipe.data else recipe.holding_state(level, 1 - level)

    def arc_starts(self, pin, level):
        """The states from which an edge of pin moves the output to level.

        A flip-flop's output moves only at the clock's active edge, from every state with the clock
        inactive, D at the new level and Q at the old one.
        """
        recipe = self.recipe
        if recipe.kind != "flip_flop":
            return [self.arc_start(pin, level)]
        if pin != recipe.clock:
            raise search.JudgementError(f"{recipe.cell} is a flip-flop, and an edge of {pin} does not move {recipe.output}")
        starts = recipe.states_with(**{recipe.clock: recipe.inactive_level, recipe.data: level, recipe.output: 1 - level})
        if not starts:
            raise search.JudgementError(f"no state of {recipe.cell} has {recipe.clock} inactive, {recipe.data} at {level} "
                                        f"and {recipe.output} at {1 - level}")
        return starts

    def arc(self, pin, slews, loads, sharpest):
        """Delay, transition and internal energy of the output for each output edge, slew and load.

        Each start state is walked again before each slew, in the histories of history_starts. Each entry
        is the slowest over the start states and their histories, with the transition and energy of the
        same run.
        """
        tables = {}
        for level in (1, 0):
            tables[edge_name(level)] = {"starts": self.arc_starts(pin, level), "delay": [], "transition": [], "energy": []}
        states = list({state.name: state for table in tables.values() for state in table["starts"]}.values())
        for row, slew in enumerate(slews):
            starts = self.history_starts(f"arc_start_{pin}_{row}", states, pin, slew, sharpest)
            time = LEAD + deck.ramp(slew) / 2
            found, waiting = {}, [(name, state, history, load) for name in tables for state in tables[name]["starts"]
                                  for state_name, history in starts if state_name == state.name for load in loads]

            # An output that has not settled is run again alone, with twice the time
            for attempt in range(SETTLE_ATTEMPTS):
                if not waiting:
                    break
                copies = [deck.Copy(state, [(pin, time, slew)], load, time + deck.ramp(slew) / 2 + settle(load) * 2 ** attempt,
                                    starts[state.name, history])
                          for name, state, history, load in waiting]
                waves = self.bench.run(f"arc_{pin}_{row}_{attempt}", copies, step=ARC_STEP, tolerance=TIMED)
                still = []
                for (name, state, history, load), copy, wave in zip(waiting, copies, waves):
                    try:
                        found[name, state.name, history, load] = self._edge(copy, wave, name)
                    except search.JudgementError:
                        still.append((name, state, history, load))
                waiting = still
            if waiting:
                name, state, history, load = waiting[0]
                raise search.JudgementError(f"the output of {pin} {name} from {state.name} at {load * 1e12:.4g} pF "
                                            f"has not settled after {SETTLE_ATTEMPTS} runs")
            for name, table in tables.items():
                picked = [slowest([entry for (edge, _, _, at), entry in found.items() if edge == name and at == load]) for load in loads]
                for index, kind in enumerate(("delay", "transition", "energy")):
                    table[kind].append([entry[index] for entry in picked])
        return tables

    def _edge(self, copy, wave, name):
        """(delay, transition, internal energy) of one output edge."""
        pin, time, slew = copy.edges[0]
        output, vdd = wave[self.recipe.output], self.vdd
        start = time - deck.ramp(slew) / 2
        if abs(waveform.value_at(wave["time"], output, copy.end) - (vdd if name == "rise" else 0.0)) > 0.02 * vdd:
            raise search.JudgementError(f"the output has not settled {name} by the end of the window")
        delay = waveform.crossing(wave["time"], output, 0.5 * vdd, name, start) - time
        transition = waveform.slew(wave["time"], output, 0.2 * vdd, 0.8 * vdd, name, start)
        return delay, transition, self._energy(wave, start, copy.end, copy.load)

    def _energy(self, wave, start, end, load):
        """Internal energy, the mean of what VDD gives and VSS takes, less the load's own.

        The current standing at the end of the window is taken out over the whole window. A storage
        node that a clock edge pushes past its rail draws a current that relaxes over microseconds,
        and this counts it as standing.
        """
        time, vdd = wave["time"], self.vdd
        standing = {supply: waveform.value_at(time, wave[supply], end) for supply in ("VDD", "VSS")}
        drawn = [-(current - standing["VDD"]) for current in wave["VDD"]]
        returned = [current - standing["VSS"] for current in wave["VSS"]]
        supply = vdd * waveform.integral(time, drawn, max(start - 10e-12, time[0]), end)
        ground = vdd * waveform.integral(time, returned, max(start - 10e-12, time[0]), end)
        switched = abs(waveform.value_at(time, wave[self.recipe.output], end) - wave[self.recipe.output][0]) > 0.5 * vdd
        return (supply + ground) / 2 - switched * load * vdd ** 2 / 2

    # Inputs that switch no output

    def quiet_cases(self):
        """(pin moved, when, start state) of each input edge that leaves the output where it is."""
        recipe, cases = self.recipe, []
        if recipe.kind == "flip_flop":
            return self._flip_flop_quiet_cases()
        enable, data, output = recipe.enable, recipe.data, recipe.output
        for stored in (0, 1):
            holding = f"{at_level(enable, recipe.holding_level)}&{at_level(output, stored)}"
            matching = f"{at_level(data, stored)}&{at_level(output, stored)}"
            cases += [(data, holding, recipe.holding_state(1 - stored, stored)),
                      (data, holding, recipe.holding_state(stored, stored, last=enable)),
                      (enable, matching, recipe.open_state(stored)),
                      (enable, matching, recipe.holding_state(stored, stored, last=enable))]
        return cases

    def _flip_flop_quiet_cases(self):
        """D in either clock phase, the clock's active edge where D equals Q, and every inactive edge.

        Where several states share a start's pins, the first that the recipe lists is taken.
        """
        recipe, cases = self.recipe, []
        clock, data, output = recipe.clock, recipe.data, recipe.output

        def first(clock_level, data_level, stored):
            found = recipe.states_with(**{clock: clock_level, data: data_level, output: stored})
            if not found:
                raise search.JudgementError(f"no state of {recipe.cell} has {clock} at {clock_level}, {data} at {data_level} "
                                            f"and {output} at {stored}")
            return found[0]

        for clock_level in (recipe.inactive_level, recipe.edge_level):
            for stored in (0, 1):
                when = f"{at_level(clock, clock_level)}&{at_level(output, stored)}"
                cases += [(data, when, first(clock_level, level, stored)) for level in (0, 1)]
        for stored in (0, 1):
            for level in (stored, 1 - stored):
                when = f"{at_level(data, level)}&{at_level(output, stored)}"
                if level == stored:
                    cases.append((clock, when, first(recipe.inactive_level, level, stored)))
                cases.append((clock, when, first(recipe.edge_level, level, stored)))
        return cases

    def quiet_inputs(self, pin, slews):
        """Capacitance and internal energy of one input when the output holds, per (pin, when, edge) and slew."""
        copies, keys = [], []
        for moved, when, start in self.quiet_cases():
            if moved != pin:
                continue
            for slew in slews:
                time = LEAD + deck.ramp(slew) / 2
                copies.append(self.copy(start, [(pin, time, slew)], 1e-15, time + deck.ramp(slew) / 2 + 0.6e-9))
                keys.append((pin, when, edge_name(1 - start.pins[pin]), slew))
        waves = self.bench.run("quiet_inputs", copies, tolerance=TIMED)
        found = {}
        for copy, wave, key in zip(copies, waves, keys):
            slew = copy.edges[0][2]
            if abs(wave[self.recipe.output][-1] - wave[self.recipe.output][0]) > 0.1 * self.vdd:
                raise search.JudgementError(f"{pin} moved the output in a state where it must hold")
            start = copy.edges[0][1] - deck.ramp(slew) / 2
            standing = waveform.value_at(wave["time"], wave[pin], copy.end)
            charge = waveform.integral(wave["time"], [current - standing for current in wave[pin]], max(start - 10e-12, 0.0), copy.end)
            found[key] = (abs(charge) / self.vdd, self._energy(wave, start, copy.end, 0.0))
        return found

    def tied_capacitance(self, pin, slew):
        """(rise, fall) capacitance of a tied pin, the mean over the recipe's states for it.

        The pin leaves its level and comes back, one edge at a time. Q and every storage node must stay
        where the state has them at the end of each edge's window, since a net that moved and came back
        would add its own charge to the pin's.
        """
        recipe, level = self.recipe, self.recipe.tied[pin]
        states, copies = recipe.tied_states[pin], []
        for state in states:
            leaving = LEAD + deck.ramp(slew) / 2
            returning = leaving + deck.ramp(slew) + 0.6e-9
            copies.append(self.copy(state, [(pin, leaving, slew), (pin, returning, slew)], 1e-15, returning + deck.ramp(slew) / 2 + 0.6e-9))
        waves = self.bench.run(f"tied_{pin}", copies, tolerance=TIMED)
        found = {"rise": [], "fall": []}
        for state, copy, wave in zip(states, copies, waves):
            time = wave["time"]
            bounds = [edge_time - deck.ramp(slew) / 2 - 10e-12 for _, edge_time, _ in copy.edges] + [copy.end]
            for begin, end, moved_to in ((bounds[0], bounds[1], 1 - level), (bounds[1], bounds[2], level)):
                final = {net: waveform.value_at(time, values, end) for net, values in wave.items() if net != "time"}
                passed, why = search.judge(final, {recipe.output: state.pins[recipe.output]}, recipe.storage_levels(state), self.vdd, self.droop)
                if not passed:
                    raise search.JudgementError(f"{pin} at {moved_to} moves the cell out of state {state.name}: {why}")
                standing = waveform.value_at(time, wave[pin], end)
                charge = waveform.integral(time, [current - standing for current in wave[pin]], begin, end)
                found[edge_name(moved_to)].append(abs(charge) / self.vdd)
        return tuple(sum(found[edge]) / len(found[edge]) for edge in ("rise", "fall"))

    # Leakage

    def leakage(self, window=1e-9):
        """Power that the cell draws from VDD in each state, with every storage node held at its level.

        A DC operating point would let a floating storage node drift to where its leakages balance,
        which a clocked cell never waits for, so a source holds each storage node at its level in the
        state. The power is the mean over the second half of a window after the .ic start.
        """
        nodes = [node for node, _, _ in self.recipe.storage]
        states = list(self.recipe.states.values())
        waves = self.bench.run("leakage", [deck.Copy(state, [], 1e-15, window, held=nodes) for state in states])
        return {state.name: self.drawn_power(state, wave, window) for state, wave in zip(states, waves)}

    def drawn_power(self, state, wave, window):
        """Mean power over the second half of the window from VDD, the inputs at 1 and the sources holding a node at 1.

        A node held at 1 leaks through its source what the clock would recharge from VDD. A node held
        at 0 adds nothing, since what flows into it has come from VDD already.
        """
        recipe = self.recipe
        sources = [("VDD", 1), *((pin, state.pins[pin]) for pin in recipe.inputs)]
        for node, _, _ in recipe.storage:
            if deck.holding_current(node) not in wave:
                raise ngspice.SimulationError(f"the leakage copy of state {state.name} does not hold storage node {node}")
            sources.append((deck.holding_current(node), state.nets[node]))

        # Each current is into its source, so a source that gives current reads negative.
        power = [0.0] * len(wave["time"])
        for signal, level in sources:
            power = [total - level * self.vdd * current for total, current in zip(power, wave[signal])]
        return waveform.integral(wave["time"], power, window / 2, window) / (window / 2)

    # Setup and hold

    def _race_states(self, kind, level):
        """Start and finish states of a trial in which D moves to level about the closing or active edge.

        A flip-flop starts with the clock inactive and Q at the level other than the one that the edge
        must store, so that the edge writes a new level. In setup D moves from the other level to level,
        and the edge must store level. In hold D moves away from the level that the edge must store.
        """
        recipe = self.recipe
        if recipe.kind != "flip_flop":
            start = recipe.open_state(1 - level)
            if kind == "setup":
                return start, recipe.holding_state(level, level, last=recipe.enable)
            return start, recipe.holding_state(level, 1 - level, last=recipe.data)
        clock, data, output = recipe.clock, recipe.data, recipe.output
        stored = level if kind == "setup" else 1 - level
        start = recipe.state(**{clock: recipe.inactive_level, data: 1 - level, output: 1 - stored})
        finish = recipe.state(last=clock if kind == "setup" else data, **{clock: recipe.edge_level, data: level, output: stored})
        return start, finish

    def _race(self, kind, level, first_slew, second_slew, value):
        """A copy for one trial: D moves to level value before (setup) or after (hold) the closing edge."""
        recipe = self.recipe
        start, finish = self._race_states(kind, level)
        data_slew, clock_slew = first_slew, second_slew
        data_ramp, clock_ramp = deck.ramp(data_slew), deck.ramp(clock_slew)
        offset = -value if kind == "setup" else value
        clock = LEAD + max(clock_ramp / 2, data_ramp / 2 - offset)
        data = clock + offset
        end = max(data + data_ramp / 2, clock + clock_ramp / 2) + AFTER
        return self.copy(start, [(recipe.data, data, data_slew), (recipe.clock_input, clock, clock_slew)], 1e-15, end), finish

    def _pulse(self, level, clock_slew, value):
        """A copy for one trial: a pulse of the enable to its active level, value wide at 50%, writes level."""
        recipe = self.recipe
        start = recipe.holding_state(level, 1 - level)
        finish = recipe.holding_state(level, level, last=recipe.enable)
        opening = LEAD + deck.ramp(clock_slew) / 2
        end = opening + value + deck.ramp(clock_slew) / 2 + AFTER
        return self.copy(start, [(recipe.enable, opening, clock_slew), (recipe.enable, opening + value, clock_slew)], 1e-15, end), finish

    def _flip_flop_pulse(self, pulse_level, level, clock_slew, value):
        """A copy for one trial: the clock pulses to pulse_level, value wide at 50%, and the flip-flop must end storing level.

        A pulse to the clock's edge level starts with the clock inactive, D at level and Q at the other
        level. Its leading edge samples D, and stage 3 must write level before the trailing edge leaves
        the stage-3 output floating.

        A pulse to the inactive level starts just after an edge that stored the other level, with D
        already at level. Within the pulse stage 2 must precharge y and stage 1 must drive x to the
        inverse of D, so that the trailing edge, an active one, samples level. With D at 1, y rises from
        0, where it floats after the stored 0. With D at 0, x rises from 0, where it floats after the stored 1.
        """
        recipe = self.recipe
        clock, data, output = recipe.clock, recipe.data, recipe.output
        if pulse_level == recipe.edge_level:
            start = recipe.state(**{clock: recipe.inactive_level, data: level, output: 1 - level})
            finish = recipe.state(**{clock: recipe.inactive_level, data: level, output: level})
        else:
            start = recipe.state(last=data, **{clock: recipe.edge_level, data: level, output: 1 - level})
            finish = recipe.state(last=clock, **{clock: recipe.edge_level, data: level, output: level})
        opening = LEAD + deck.ramp(clock_slew) / 2
        end = opening + value + deck.ramp(clock_slew) / 2 + AFTER
        return self.copy(start, [(clock, opening, clock_slew), (clock, opening + value, clock_slew)], 1e-15, end), finish

    def _evaluate(self, name, made, **options):
        """Run trials given as (copy, state it must end in); one verdict each."""
        return [passed for passed, _ in self._judged(name, made, **options)]

    def _judged(self, name, made, **options):
        """Run trials given as (copy, state it must end in); (passed, what failed first or None) of each.

        Each copy is judged at its own end, AFTER beyond its last edge. A copy that shares its deck with a
        slower one would otherwise be judged later, where a late Q or a node that settles slowly may pass.
        """
        copies = [copy for copy, _ in made]
        if not copies:
            return []
        waves = self.bench.run(name, copies, **options)
        judged = []
        for (copy, finish), wave in zip(made, waves):
            final = {net: waveform.value_at(wave["time"], values, copy.end) for net, values in wave.items() if net != "time"}
            judged.append(search.judge(final, {self.recipe.output: finish.pins[self.recipe.output]},
                                       self.recipe.storage_levels(finish), self.vdd, self.droop))
        return judged

    def constraint_trials(self, trials):
        """(passed, what failed first or None) of setup and hold trials, each (kind, level, D slew, CLK slew, value).

        Each trial is the one that the constraint searches run, judged by the same rule.
        """
        return self._judged("constraint_trials", [self._race(*trial) for trial in trials], step=TRIAL_STEP)

    def constraints(self, data_slews, clock_slews):
        """Setup and hold tables [data slew][clock slew] for each level of D, by bisection.

        The first entry is searched over a wide bracket. Every other entry is bracketed about its
        neighbour's limit, by a width that grows with the change of input ramp between the two.
        """
        kinds = [(kind, level) for kind in ("setup", "hold") for level in (1, 0)]
        found = {key: [[None] * len(clock_slews) for _ in data_slews] for key in kinds}
        entries = [(row, column) for row in range(len(data_slews)) for column in range(len(clock_slews))]
        runs = [0]

        def evaluate(trials):
            runs[0] += 1
            made = [self._race(kind, level, data_slews[row], clock_slews[column], value) for (kind, level, row, column), value in trials]
            return self._evaluate(f"constraint_{runs[0]}", made, step=TRIAL_STEP)

        for wave in sorted({row + column for row, column in entries}):
            searches = {}
            for row, column in (entry for entry in entries if sum(entry) == wave):
                for kind, level in kinds:
                    if wave == 0:
                        searches[kind, level, row, column] = search.bisection(*FIRST_BRACKET, steps(FIRST_BRACKET[1] - FIRST_BRACKET[0]))
                        continue
                    centre, half = self._predict(found[kind, level], row, column, data_slews, clock_slews)
                    searches[kind, level, row, column] = search.bracketed(centre, half, steps(2 * half), WIDENINGS)
            for (kind, level, row, column), value in search.drive(searches, evaluate).items():
                found[kind, level][row][column] = value
        self._cover(found, data_slews, clock_slews)
        return found

    @staticmethod
    def midpoints(rows, columns):
        """Each point halfway between neighbouring slews of a table, with the entries that it is read from.

        A point is (row, column) in half steps of the index, so that (1, 0) lies between the first two
        data slews at the first clock slew. A point between two slews of one pin is read from two entries,
        and the centre of a cell from four.
        """
        points = []
        for row in range(2 * rows - 1):
            for column in range(2 * columns - 1):
                if row % 2 or column % 2:
                    entries = [(near_row, near_column) for near_row in sorted({row // 2, (row + 1) // 2})
                               for near_column in sorted({column // 2, (column + 1) // 2})]
                    points.append(((row, column), entries))
        return points

    def _cover(self, found, data_slews, clock_slews):
        """Raise entries where OpenSTA, reading the tables between their slews, would ask less than the cell needs.

        Every midpoint of the tables is tried at the mean of the entries that it is read from, which is what
        a straight line gives there, and the allowance. Where that trial fails, the least passing value is
        searched, and each of those entries is raised by the shortfall, the greatest over the points read
        from it. A raised entry only raises what is read elsewhere. Returns the count of points that fell short.
        """
        def slew(slews, half):
            return (slews[half // 2] + slews[(half + 1) // 2]) / 2

        # Points of like slews share a deck, so that sharp edges are not simulated for as long as slow ones.
        points = [(key, row, column, entries, sum(found[key][near_row][near_column] for near_row, near_column in entries) / len(entries))
                  for key in found for (row, column), entries in self.midpoints(len(data_slews), len(clock_slews))]
        points.sort(key=lambda point: max(slew(data_slews, point[1]), slew(clock_slews, point[2])))

        def made(point, value):
            (kind, level), row, column, _, _ = point
            return self._race(kind, level, slew(data_slews, row), slew(clock_slews, column), value)

        verdicts = []
        for first in range(0, len(points), MIDPOINT_TRIALS):
            verdicts += self._evaluate(f"midpoints_{first // MIDPOINT_TRIALS}",
                                       [made(point, point[4] + allowance(point[4])) for point in points[first:first + MIDPOINT_TRIALS]],
                                       step=TRIAL_STEP)
        short = [point for point, passed in zip(points, verdicts) if not passed]

        # The least passing value of each point that fell short, searched upward from what it reads and the allowance
        runs = [0]

        def evaluate(trials):
            runs[0] += 1
            return self._evaluate(f"midpoint_search_{runs[0]}", [made(short[index], value) for index, value in trials], step=TRIAL_STEP)

        searches = {index: search.bracketed(point[4] + allowance(point[4]) + NEIGHBOUR_HALF_WIDTH, NEIGHBOUR_HALF_WIDTH,
                                            steps(2 * NEIGHBOUR_HALF_WIDTH), WIDENINGS)
                    for index, point in enumerate(short)}
        needs = search.drive(searches, evaluate)
        raises = {}
        for index, (key, _, _, entries, read) in enumerate(short):
            for entry in entries:
                raises[key, entry] = max(raises.get((key, entry), 0.0), needs[index] - read)
        for (key, (row, column)), rise in raises.items():
            found[key][row][column] += rise
        return len(short)

    @staticmethod
    def _predict(table, row, column, data_slews, clock_slews):
        """Centre and half width of an entry's bracket, from the entries already found beside it.

        With the entries to the left, above and diagonally known, the centre is their plane. Along an
        edge with two entries behind it, it is their line. Next to one entry, the bracket is that entry
        widened by a quarter of the change of input ramp between them.
        """
        def ramp(slews, index):
            return deck.ramp(slews[index])

        if row and column and table[row - 1][column - 1] is not None:
            centre = table[row - 1][column] + table[row][column - 1] - table[row - 1][column - 1]
            return centre, NEIGHBOUR_HALF_WIDTH
        if row >= 2 and not column:
            slope = (table[row - 1][0] - table[row - 2][0]) / (ramp(data_slews, row - 1) - ramp(data_slews, row - 2))
            change = ramp(data_slews, row) - ramp(data_slews, row - 1)
            return table[row - 1][0] + slope * change, NEIGHBOUR_HALF_WIDTH + 0.1 * abs(change)
        if column >= 2 and not row:
            slope = (table[0][column - 1] - table[0][column - 2]) / (ramp(clock_slews, column - 1) - ramp(clock_slews, column - 2))
            change = ramp(clock_slews, column) - ramp(clock_slews, column - 1)
            return table[0][column - 1] + slope * change, NEIGHBOUR_HALF_WIDTH + 0.1 * abs(change)
        if row:
            change = ramp(data_slews, row) - ramp(data_slews, row - 1)
            return table[row - 1][column], NEIGHBOUR_HALF_WIDTH + 0.25 * abs(change)
        change = ramp(clock_slews, column) - ramp(clock_slews, column - 1)
        return table[row][column - 1], NEIGHBOUR_HALF_WIDTH + 0.25 * abs(change)

    def pulse_widths(self, clock_slews):
        """Least pulse of the enable to its active level that writes either level, per clock slew.

        A flip-flop's are {"high": [...], "low": [...]}, the least pulse of the clock at 1 and at 0.
        """
        if self.recipe.kind == "flip_flop":
            return self._flip_flop_pulse_widths(clock_slews)
        runs, found = [0], {}

        def evaluate(trials):
            runs[0] += 1
            return self._evaluate(f"pulse_{runs[0]}", [self._pulse(level, clock_slews[column], value) for (level, column), value in trials])

        # A pulse cannot be shorter than its own edges, so a pulse that works at that width is given as that width.
        least = [deck.ramp(slew) * 1.001 for slew in clock_slews]
        floor = evaluate([((level, column), least[column]) for column in range(len(clock_slews)) for level in (0, 1)])
        searches = {}
        for column in range(len(clock_slews)):
            for level in (0, 1):
                if floor[2 * column + level]:
                    found[level, column] = least[column]
                else:
                    searches[level, column] = search.bisection(least[column], least[column] + 1.5e-9, steps(1.5e-9))
        found.update(search.drive(searches, evaluate))
        return [search.worst([found[0, column], found[1, column]], key=lambda width: width) for column in range(len(clock_slews))]

    def _flip_flop_pulse_widths(self, clock_slews):
        """Least pulse of the clock at each level after which the flip-flop stores either level, per clock slew."""
        runs, found = [0], {}
        phases = {"high": 1, "low": 0}
        keys = [(phase, level, column) for phase in phases for column in range(len(clock_slews)) for level in (0, 1)]

        def evaluate(trials):
            runs[0] += 1
            return self._evaluate(f"pulse_{runs[0]}", [self._flip_flop_pulse(phases[phase], level, clock_slews[column], value)
                                                       for (phase, level, column), value in trials])

        # A pulse cannot be shorter than its own edges, so a pulse that works at that width is given as that width.
        least = [deck.ramp(slew) * 1.001 for slew in clock_slews]
        floor = dict(zip(keys, evaluate([(key, least[key[2]]) for key in keys])))
        searches = {}
        for key in keys:
            if floor[key]:
                found[key] = least[key[2]]
            else:
                searches[key] = search.bisection(least[key[2]], least[key[2]] + 1.5e-9, steps(1.5e-9))
        found.update(search.drive(searches, evaluate))
        return {phase: [search.worst([found[phase, 0, column], found[phase, 1, column]], key=lambda width: width)
                        for column in range(len(clock_slews))] for phase in phases}

    # CLK slew sweep

    # A latch's walks are the states that each passes through, each one input edge from the last, after the
    # reference's hold cases. A walk starts in the open state with the data of its first state, and "open" is the
    # open state with the data of the state before it. A flip-flop's walks are the sweep entries of its recipe.
    # Q must hold at every clock or enable edge that leaves it where it was.
    WALKS = {
        "a": ["hold_a", "open"],
        "b": ["hold_a", "hold_b", "open"],
        "c": ["hold_c", "open", "hold_c", "hold_d", "open"],
    }

    def walk_names(self):
        return sorted(self.recipe.sweeps if self.recipe.kind == "flip_flop" else self.WALKS)

    def walk_states(self, name):
        """The states that a walk passes through, its start first."""
        recipe = self.recipe
        if recipe.kind == "flip_flop":
            return list(recipe.sweeps[name])
        names = self.WALKS[name]
        states = [recipe.open_state(recipe.states[names[0]].pins[recipe.data])]
        for step in names:
            states.append(recipe.open_state(states[-1].pins[recipe.data]) if step == "open" else recipe.states[step])
        return states

    def _walk(self, name, slew):
        """A copy for one walk with clock edges of this slew; returns it with its checks.

        The copy first walks to the walk's first state from a DC operating point, with its clock edges at
        the same slew, so that what they leave on a floating node is there when the walk begins.
        """
        recipe = self.recipe
        first, *states = self.walk_states(name)
        begin, edges, time = self.walked(first, {recipe.clock_input: slew, recipe.data: QUICK})
        state, checks = first, []
        for following in states:
            moved = [pin for pin in recipe.inputs if following.pins[pin] != state.pins[pin]]
            if len(moved) != 1:
                raise search.JudgementError(f"walk {name} goes from {state.name} to {following.name} by {len(moved)} input edges, not one")
            clock = moved[0] == recipe.clock_input
            holds = clock and following.pins[recipe.output] == state.pins[recipe.output]
            used = slew if clock else QUICK
            centre = time + deck.ramp(used) / 2
            edges.append((moved[0], centre, used))
            time = centre + deck.ramp(used) / 2 + 0.6e-9
            checks.append((centre - deck.ramp(used) / 2, time, holds, following))
            state = following
        return deck.Copy(begin, edges, 1e-15, time), checks

    def walk_failure(self, wave, checks):
        """What first goes wrong in a walk, or None."""
        recipe, vdd, time = self.recipe, self.vdd, wave["time"]
        for begin, end, holds, state in checks:
            stored = state.pins[recipe.output]
            if holds:
                excursion = waveform.extreme_excursion(time, wave[recipe.output], stored * vdd, begin, end)
                if excursion > 0.1 * vdd:
                    return f"Q moves {excursion / vdd:.2f} of VDD at an edge where it must hold ({state.name})"
            final = {net: waveform.value_at(time, values, end) for net, values in wave.items() if net != "time"}
            if abs(final[recipe.output] - stored * vdd) > 0.5 * vdd or any(
                    search.droop_toward_other_rail(final[node], level, vdd) > 0.5 * vdd for node, level in recipe.storage_levels(state).items()):
                return f"the stored level is lost in {state.name}"
            passed, why = search.judge(final, {recipe.output: stored}, recipe.storage_levels(state), vdd, self.droop)
            if not passed:
                return f"{why} in {state.name}"
        return None

    def q_excursion(self, wave, checks):
        """Q's largest distance from its stored level at the edges where it must hold, as a share of VDD."""
        output, time = self.recipe.output, wave["time"]
        found = [waveform.extreme_excursion(time, wave[output], state.pins[output] * self.vdd, begin, end) / self.vdd
                 for begin, end, holds, state in checks if holds]
        if not found:
            raise search.JudgementError("the walk has no edge where Q must hold")
        return max(found)

    def excursion(self, name, slew):
        """Q's largest excursion in one walk at one clock slew, from the sweep where it ran there, else from a run of its own."""
        if name in self.excursions.get(slew, {}):
            return self.excursions[slew][name]
        copy, checks = self._walk(name, slew)
        (wave,) = self.bench.run(f"excursion_{name}", [copy], step=SWEEP_STEP)
        return self.q_excursion(wave, checks)

    def sweep(self, slews):
        """max_transition of the clock or enable: every walk at each slew, refined by bisection after the first failure."""
        failures = self._sweep_at(list(slews), "sweep")
        ordered = sorted(failures)
        failing = [slew for slew in ordered if failures[slew]]
        if failing:
            first = failing[0]
            below = [slew for slew in ordered if slew < first]
            if not below:
                raise search.JudgementError(f"walks fail at the sharpest slew {first:.4g}: {failures[first]}")
            low, high = below[-1], first
            for step in range(SWEEP_STEPS):
                middle = (low + high) / 2
                verdict = self._sweep_at([middle], f"sweep_refine_{step}")[middle]
                failures[middle] = verdict
                low, high = (low, middle) if verdict else (middle, high)
        return search.least_passing_slew(list(failures), failures), failures

    def _sweep_at(self, slews, name):
        """Each slew in a deck of its own, so that sharp edges are not simulated for as long as slow ones.

        Q's largest excursion in each walk is kept in excursions, by slew and walk.
        """
        failures = {}
        for index, slew in enumerate(slews):
            names = self.walk_names()
            made = [self._walk(walk, slew) for walk in names]
            waves = self.bench.run(f"{name}_{index}", [copy for copy, _ in made], step=SWEEP_STEP)
            failures[slew] = None
            for walk, (_, checks), wave in zip(names, made, waves):
                failures[slew] = failures[slew] or self.walk_failure(wave, checks)
                self.excursions.setdefault(slew, {})[walk] = self.q_excursion(wave, checks)
        return failures
