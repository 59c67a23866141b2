import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from support import (CASES, EXTRACTED, FAULTS, ROOT, bench_copy, cell_names, load_layout_module, magic_command_line,
                     require_environment, require_file, run_hold_bench)


def pytest_configure(config):
    config.addinivalue_line("markers", "magic: runs Magic with the sky130A rc file; fails when Magic is missing")


def pytest_generate_tests(metafunc):
    if "cell_name" in metafunc.fixturenames:
        metafunc.parametrize("cell_name", cell_names())


def pytest_runtest_setup(item):
    if item.get_closest_marker("magic") is not None:
        magic_command_line()


@pytest.fixture(scope="session")
def pdk_root():
    return require_environment("PDK_ROOT")


@pytest.fixture(scope="session")
def flow_home():
    return require_environment("FLOW_HOME")


@pytest.fixture(scope="session")
def magic_command():
    return magic_command_line()


@pytest.fixture
def build_cell(tmp_path):
    """Builds a cell from its layout.py and writes its GDS under tmp; returns the builder and the path."""

    def build(name):
        builder = load_layout_module(name).build()
        path = builder.write(tmp_path / "gds" / f"{name}.gds")
        return builder, require_file(path)

    return build


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    """Hold bench runs at tt, one a core: two test cases, each as written and with a test bug, and the
    drawn carry-mux's and full-carry's extracted netlists."""
    base = tmp_path_factory.mktemp("hold")
    plain = bench_copy(base / "plain")
    cases = {
        "drawn": (plain, require_file(EXTRACTED / "subcell__carrymux_1.spice")),
        "fullcarry": (ROOT / "benches" / "hold_fullcarry.py", require_file(EXTRACTED / "subcell__fullcarry_1.spice")),
        "lvt": (plain, CASES / "carrymux_lvt_keeper.spice"),
        "lvt_80ns": (bench_copy(base / "late", FAULTS / "read_at_80ns.patch"), CASES / "carrymux_lvt_keeper.spice"),
        "hvt": (plain, CASES / "carrymux_bare_hvt.spice"),
        "hvt_swapped": (bench_copy(base / "swap", FAULTS / "swap_pass_flavour.patch"),
                        CASES / "carrymux_bare_hvt.spice"),
    }
    with ThreadPoolExecutor(min(len(cases), len(os.sched_getaffinity(0)))) as pool:
        futures = {name: pool.submit(run_hold_bench, script, netlist, base / name)
                   for name, (script, netlist) in cases.items()}
        return {name: future.result() for name, future in futures.items()}
