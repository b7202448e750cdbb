"""Extraction helpers"""
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from pixel_sizer import SizerError
from pixel_sizer.sweeps import first_failure


def failing(name, delay):
    time.sleep(delay)
    raise SizerError(f"run {name} failed")


@pytest.mark.parametrize("delays, named", [((0.3, 0.0), "first"), ((0.0, 0.3), "first")])
def test_the_first_failed_run_in_order_is_named(delays, named):
    # the run listed first fails last in time in the first case, and first in the second
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(failing, "first", delays[0]), pool.submit(failing, "second", delays[1])]
        with pytest.raises(SizerError, match=f"run {named} failed"):
            first_failure(futures, "test runs")


def test_a_failure_that_is_not_a_sizer_error_names_the_step():
    with ThreadPoolExecutor(max_workers=1) as pool:
        futures = [pool.submit(lambda: 1 / 0)]
        with pytest.raises(SizerError, match="test runs: division by zero"):
            first_failure(futures, "test runs")


def test_no_failure_raises_nothing():
    with ThreadPoolExecutor(max_workers=2) as pool:
        first_failure([pool.submit(time.sleep, 0.01) for _ in range(3)], "test runs")
