"""Figures of a model run: lock count, held phase error, carries, settling after a jump."""
import math


def lock_count(loop, lock_cycle):
    """Controller cycles from the first CLK_FB edge at the pins to LOCK, both ends counted as
    the sequencer counts them: the first CLK_CTL edge after that CLK_FB edge is cycle 1."""
    if lock_cycle is None or loop.first_fb_ps is None:
        return None
    first = loop.cycle_of(loop.first_fb_ps) + 1
    return lock_cycle - first + 1


def held_error(trace, lock_cycle, loop):
    """Mean phase error at the pins over the locked cycles after LOCK, before any jump."""
    if lock_cycle is None:
        return None
    before = loop.cycle_of(loop.tree.jump_at_ps) if not math.isinf(loop.tree.jump_at_ps) else math.inf
    errors = [entry["error_ps"] for entry in trace if lock_cycle < entry["cycle"] < before
              and entry["error_ps"] is not None and entry["lock"]]
    return round(sum(errors) / len(errors), 2) if errors else None


def carries(trace):
    """Coarse steps of one cell that move the fine code the other way, in TRACK."""
    found = []
    for before, after in zip(trace, trace[1:]):
        if after["state"] == "TRACK" and abs(after["ct"] - before["ct"]) == 1 and after["ft"] != before["ft"]:
            found.append({"cycle": after["cycle"], "t_ns": after["t_ns"],
                          "direction": "up" if after["ct"] > before["ct"] else "down",
                          "from": [before["ct"], before["ft"]], "to": [after["ct"], after["ft"]]})
    return found


def settling(loop, trace):
    """Settling after the tree jump, over the CLK_FB edges from the jump to the drift (or the
    run's end): the area under |error - final error| (ps*ns) and the cycles to the last code change."""
    tree = loop.tree
    if not tree.jump_ps or math.isinf(tree.jump_at_ps):
        return None
    jump_cycle = loop.cycle_of(tree.jump_at_ps)
    end = loop.cycle_of(tree.drift_at_ps) if not math.isinf(tree.drift_at_ps) else trace[-2]["cycle"]
    frame = 8 * loop.period
    edges = [(t, error) for t, error in loop.fb_pins
             if tree.jump_at_ps <= t < loop.ctl(end) and loop.cycle_of(t) < end]
    figures = {"jump_ps": round(tree.jump_ps, 3), "jump_t_ns": round(tree.jump_at_ps / 1e3, 3),
               "jump_cycle": jump_cycle, "window_end_cycle": end}
    tail = [error for t, error in edges if t >= loop.ctl(end) - 3 * frame]
    if not tail or end - jump_cycle < 6:
        figures["complete"] = False
        return figures

    # Final error: the mean over the window's last three cycles
    final = sum(tail) / len(tail)
    window = [entry for entry in trace if jump_cycle <= entry["cycle"] < end]
    changes = [after["cycle"] for before, after in zip(window, window[1:])
               if (after["ct"], after["ft"], after["inv"]) != (before["ct"], before["ft"], before["inv"])]
    settled = changes[-1] if changes else jump_cycle
    figures.update({
        "settle_cycles": settled - jump_cycle,
        "area_ps_ns": round(sum(abs(error - final) for t, error in edges) * loop.period / 1e3, 2),
        "final_error_ps": round(final, 2),
        "peak_error_ps": round(max(abs(error - final) for t, error in edges), 2),
        "complete": settled < end - 3,
    })
    return figures


