"""Fixtures that several test modules share: the Magic technology copy and one extraction of each
cell, made once per test session."""

import pytest

from pincouple import magictech, netlists

EXTRACTED_CELLS = ("clkinv_8", "a2bb2oi_1", "mux4_2", "fa_2", "ebufn_4", "sdfrtp_1")


@pytest.fixture(scope="session")
def tech(tmp_path_factory):
    path = tmp_path_factory.mktemp("magic") / "sky130A.tech"
    magictech.write_copy(path)
    return path


@pytest.fixture(scope="session")
def extracted(tmp_path_factory, tech):
    """The folder of the extracted, C-only and connectivity netlists of every cell, and each
    cell's Extraction. Tests read it and write their own files elsewhere."""
    out = tmp_path_factory.mktemp("netlists")
    return out, {cell: netlists.extract(cell, out, tech) for cell in EXTRACTED_CELLS}
