"""Testbench runs for the tests"""
from pixel_sizer.spice import printed_figures, run_deck


def run_bench(bench, folder, section="tt", temp_c=27.0, params=None, extracted=None, seed=None):
    """Run a deck as pixel-sizer run does and return the figures it printed, by name."""
    return printed_figures(run_deck(bench, folder, section, temp_c, params, extracted=extracted, seed=seed))
