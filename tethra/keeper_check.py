# ----------------------------------------------------------------------------
# keeper_check.py: keeper widths of a build over the flip corners
# ----------------------------------------------------------------------------
from tethra import cells, config, keeper, pending

SKIP_OPTION = "--skip-keeper-check"


def lacking(built, configs, names, netlists, skip):
    """The keeper check of a sign-off build that lacks a flip configuration fails, or is
    skipped; a build of flip configurations alone notes that it combined no width."""
    flipping = {cfg.corner.name for cfg in configs if config.FLIP in cfg.roles}
    absent = [c for c in config.roles(configs[0].root).flip if c not in flipping]
    signing = any(cfg.sign_off for cfg in configs)
    if not absent or not (signing or flipping):
        return
    for name in names:
        cell = cells.cell(name, netlists.get(name))
        if not cell.gate.hysteresis or not cells.keepers(cell):
            continue
        lacks = f"the build lacks a {config.FLIP} configuration at {', '.join(absent)}"
        if not signing:
            built.notes.append(f"keeper widths not combined: {name}: {lacks}")
        elif skip:
            built.notes.append(f"keeper check skipped: {name}: {lacks}")
        else:
            built.checks.append((name, None, f"not made, {lacks}; {SKIP_OPTION} builds "
                                             "without it"))


def combine(built, configs, netlists):
    """Chosen keeper widths, keeper checks and rows of every cell built at every flip corner."""
    if not configs:
        return
    roles = config.roles(configs[0].root)

    # at a flip corner a configuration with the role wins, then a sign-off one
    by_corner = {cfg.corner.name: (cfg, built.results[cfg.name])
                 for cfg in sorted(configs, key=lambda cfg: (config.FLIP in cfg.roles,
                                                             cfg.sign_off))
                 if keeper.in_session(cfg)}
    if any(corner not in by_corner for corner in roles.flip):
        return
    names = {name for _, results in by_corner.values() for name in results}
    for name in sorted(names):
        found = {c: by_corner[c][1].get(name) for c in roles.flip}
        if any(r is None or r.keeper is None or not r.keeper.devices for r in found.values()):
            continue
        cell = cells.cell(name, netlists.get(name))
        choices = keeper.combine(cell, {c: r.keeper for c, r in found.items()}, roles)
        built.keepers[name] = choices
        rows = [(pending.keeper_key(name, c.keeper.param), f"measured miss: {c.miss}")
                for c in choices if c.miss]
        if all(config.FLIP in by_corner[c][0].roles for c in roles.flip):
            failed = [(c, f"bisection gives {c.chosen:.2f} um, the netlist "
                           f"{c.keeper.width:.2f} um; run tethra keeper {name} --write")
                      for c in keeper.mismatches(choices)]
            failed += [(c, f"confirmation contradicts the bracket, {'; '.join(c.contradictions)}")
                       for c in keeper.contradicted(choices)]
            for choice, text in failed:
                built.checks.append((name, choice, text))
                rows.append((pending.keeper_key(name, choice.keeper.param),
                             f"keeper check: {text}"))
        built.rows[name] = rows
