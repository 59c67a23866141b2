import pytest

from support import cell_names, load_layout_module, magic_command_line, require_environment, require_file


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
