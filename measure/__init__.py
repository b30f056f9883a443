# ============================================================================
# __init__.py -- laiflash measurements from ngspice records
# ============================================================================

from measure.calibration import calibration_cycles, rising_crossings
from measure.codes import CodeReport, check_codes, count_differing_codes, count_missing_codes
from measure.comparator import WorstOffset, comparator_offset, comparator_threshold, worst_offset
from measure.linearity import LinearityReport, linearity
from measure.power import mean_power
from measure.records import read_record
from measure.sampling import input_change_margin, sampling_instants
from measure.spectrum import sndr_db
from measure.transitions import (TransitionReport, early_code_errors, find_transitions,
                                 ideal_transitions, quantize)

__all__ = [
    "CodeReport",
    "LinearityReport",
    "TransitionReport",
    "WorstOffset",
    "calibration_cycles",
    "check_codes",
    "comparator_offset",
    "comparator_threshold",
    "count_differing_codes",
    "count_missing_codes",
    "early_code_errors",
    "find_transitions",
    "ideal_transitions",
    "input_change_margin",
    "linearity",
    "mean_power",
    "quantize",
    "read_record",
    "rising_crossings",
    "sampling_instants",
    "sndr_db",
    "worst_offset",
]
