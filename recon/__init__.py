"""Reconstruction of the modulator's input from its spikes, the ideal
integrate-and-fire models behind it, and the measurements of the benches."""

from .design import FAST, MODES, SLOW, Mode, mode_for
from .ideal import Tone, if_clocked, if_clocked_sub, if_unclocked
from .score import RESET_MODES, central_grid, score_edges, scored_grid, ser_db, ser_fit_db
from .sinc import RCOND, Reconstruction, integral_matrix, reconstruct, sinc_basis
from .windows import sub_windows_from_edges, windows_from_edges, windows_from_times

__all__ = [
    "FAST", "MODES", "SLOW", "Mode", "mode_for",
    "Tone", "if_clocked", "if_clocked_sub", "if_unclocked",
    "RESET_MODES", "central_grid", "score_edges", "scored_grid", "ser_db", "ser_fit_db",
    "RCOND", "Reconstruction", "integral_matrix", "reconstruct", "sinc_basis",
    "sub_windows_from_edges", "windows_from_edges", "windows_from_times",
]
