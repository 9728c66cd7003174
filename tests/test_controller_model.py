"""Known answers of the controller's reference model."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl" / "tb"))

from controller_model import ControllerModel, Request  # noqa: E402


def step(model, request):
    out = model.outputs(request)
    model.clock(request)
    return out


def allocate(model, count):
    return [step(model, Request(alloc_req=True)).alloc_tag for _ in range(count)]


def test_lowest_free_then_full():
    model = ControllerModel()
    assert allocate(model, 4) == [0, 1, 2, 3]
    out = step(model, Request(alloc_req=True, re_in=0b11))
    assert (out.full, out.error, out.alloc, out.alloc_tag, out.re) == (True, True, 0, None, 0b11)
    assert model.valid == 0b1111


def test_restore_frees_younger_in_age_order():
    model = ControllerModel()
    allocate(model, 4)
    step(model, Request(release_req=True, release_tag=1))
    assert allocate(model, 1) == [1]
    out = step(model, Request(restore_req=True, restore_tag=2, re_in=0b111111))
    assert (out.restore, out.hold, out.re) == (0b0100, True, 0)
    assert model.live == [0]


def test_full_allocate_refused_alone():
    model = ControllerModel()
    allocate(model, 4)
    out = step(model, Request(alloc_req=True, release_req=True, release_tag=2))
    assert out.error and out.alloc == 0
    assert model.valid == 0b1011
    assert allocate(model, 1) == [2]


def test_restore_masks_allocate_before_full_check():
    model = ControllerModel()
    allocate(model, 4)
    out = step(model, Request(alloc_req=True, restore_req=True, restore_tag=1))
    assert (out.error, out.alloc, out.restore) == (False, 0, 0b0010)
    assert model.valid == 0b0001


def test_release_and_restore_of_one_tag_refused():
    model = ControllerModel()
    allocate(model, 2)
    out = step(model, Request(restore_req=True, restore_tag=0, release_req=True, release_tag=0,
                              alloc_req=True))
    assert (out.error, out.restore, out.hold, out.alloc) == (True, 0, False, 0b0100)
    assert model.valid == 0b0111


def test_writes_registered_and_squashed():
    model = ControllerModel()
    step(model, Request(we_in=0b11, wa0=4, wa1=4))
    assert step(model, Request(we_in=0b11, wa0=4, wa1=5)).we == 0b10
    allocate(model, 1)
    step(model, Request(we_in=0b11, wa0=1, wa1=2, restore_req=True, restore_tag=0))
    assert step(model, Request()).we == 0
