import os
import resource

from . import characterise, figures, icarus, parameters, stimulus, terms, transistor, waves
from .netlists import project_file

NOTES_SHOWN = 20


def title(setup):
    return f"weyline model parameters at {setup.label}, from the block runs of the model bench"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show_notes(notes, log):
    for note in notes[:NOTES_SHOWN]:
        log(note)
    if len(notes) > NOTES_SHOWN:
        log(f"and {len(notes) - NOTES_SHOWN} more bits not timed")


def run(setup, log):
    """The model bench at one corner; returns its figure lines."""
    pattern = stimulus.read(project_file(*transistor.STIMULUS))
    log(f"model bench at {setup.label}")

    # one simulation at a time, so that the bench holds one core as sign-off counts it
    transistor_folder = os.path.join(setup.folder, "transistor")
    extended = transistor.run(setup, transistor_folder, pattern)
    log(f"transistor run: {children_cpu():.1f} s of cpu")

    values, diagnostics = characterise.characterise(setup, os.path.join(setup.folder, "blocks"), log=log)
    log(f"transistor and block runs: {children_cpu():.1f} s of cpu")
    measured, _, notes, measured_terms = transistor.measure(transistor_folder, extended, values["v_trip"])
    show_notes(notes, log)

    parameter_file = parameters.write(setup.folder, values, title(setup))
    trace = icarus.run(parameter_file, pattern, os.path.join(setup.folder, "model"), supply=setup.supply)
    model_delays, model_notes = icarus.access_times(trace, pattern)
    model = waves.worst_by_level(model_delays)
    log(f"transistor run, block runs and model: {children_cpu():.1f} s of cpu")
    show_notes(model_notes, log)

    model_ns = {level: delay * 1e9 for level, delay in model.items()}
    measured_ns = {level: delay * 1e9 for level, delay in measured.items()}
    equations = figures.model_access(values, setup.supply)
    for level in (0, 1):
        if abs(equations[level] - model_ns[level]) > 0.002:
            log(f"note: the model gave {model_ns[level]:.4g} ns for a {level}, "
                f"its equations {equations[level]:.4g} ns")

    model_terms = figures.model_terms(values, setup.supply)
    transistor_terms = {name: value * 1e9 for name, value in measured_terms.items()}
    errors = figures.term_errors(model_terms, transistor_terms)
    for term in terms.TERMS:
        measured_term = transistor_terms.get(term.name)
        shown = "not timed" if measured_term is None else f"{measured_term:.4g} ns"
        log(f"{term.label}: model {model_terms[term.name]:.4g} ns, transistors {shown}, {errors[term.name]:.3g}%")

    result = {
        "access_ns": max(model_ns.values()),
        "error_pct": figures.error_pct(model_ns, measured_ns),
        "term_error_pct": max(errors.values()),
        "model_access1_ns": model_ns[1],
        "model_access0_ns": model_ns[0],
        "transistor_access1_ns": measured_ns[1],
        "transistor_access0_ns": measured_ns[0],
        "t_rbl_ns": model_terms["t_rbl"],
    }
    for parameter in parameters.PARAMETERS:
        if parameter.name != "vdd_characterised":
            result[f"{parameter.name}_{parameter.unit.lower()}"] = values[parameter.name]
    for name in terms.NAMES:
        if name in transistor_terms:
            result[f"transistor_{name}_ns"] = transistor_terms[name]
        result[f"{name}_error_pct"] = errors[name]
    result.update(diagnostics)
    return figures.lines(result)
