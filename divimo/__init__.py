from .errors import MeasurementError
from .spicedata import read_table
from .transfer import (
    attenuation_db, fit_line, least_output_pa, nonlinearity_pct, output_at, transfer_figures)
from .dac import CODES, code_pins, dac_figures, trim_search
from .guard import check_alive
from .report import format_figure, print_figures
