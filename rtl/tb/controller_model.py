"""Reference model of the checkpoint controller, cycle by cycle."""

from dataclasses import dataclass

CHECKPOINTS = 4
READ_PORTS = 6
WRITE_PORTS = 2


@dataclass(frozen=True)
class Request:
    """The rename stage's requests in one cycle."""
    re_in: int = 0
    we_in: int = 0
    wa0: int = 0
    wa1: int = 0
    alloc_req: bool = False
    release_req: bool = False
    release_tag: int = 0
    restore_req: bool = False
    restore_tag: int = 0


@dataclass(frozen=True)
class Outputs:
    re: int = 0
    we: int = 0
    alloc: int = 0
    restore: int = 0
    alloc_tag: int | None = None    # None: no allocate, so the tag is not looked at
    full: bool = False
    hold: bool = False
    error: bool = False


class ControllerModel:
    """Live checkpoints are kept as a list of tags, oldest first, so age order is the
    list order. Outputs come from that state and this cycle's request, and clock()
    moves the state on at the rising edge that ends the cycle."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.live = []
        self.we = 0

    @property
    def valid(self):
        return sum(1 << tag for tag in self.live)

    def _decide(self, request):
        clash = (request.restore_req and request.release_req
                 and request.restore_tag == request.release_tag)
        restore = request.restore_req and not clash and request.restore_tag in self.live
        release = request.release_req and not clash and request.release_tag in self.live

        # a legal restore squashes the group's allocate, which is then no error
        wants_alloc = request.alloc_req and not restore
        free = [tag for tag in range(CHECKPOINTS) if tag not in self.live]
        alloc_tag = free[0] if wants_alloc and free else None

        error = ((request.restore_req and not restore)
                 or (request.release_req and not release)
                 or (wants_alloc and not free))
        return restore, release, alloc_tag, error

    def outputs(self, request):
        restore, _, alloc_tag, error = self._decide(request)
        return Outputs(
            re=0 if restore else request.re_in,
            we=self.we,
            alloc=0 if alloc_tag is None else 1 << alloc_tag,
            restore=1 << request.restore_tag if restore else 0,
            alloc_tag=alloc_tag,
            full=len(self.live) == CHECKPOINTS,
            hold=restore,
            error=error,
        )

    def clock(self, request):
        restore, release, alloc_tag, _ = self._decide(request)
        live = list(self.live)
        if restore:
            live = live[:live.index(request.restore_tag)]
        if release and request.release_tag in live:
            live.remove(request.release_tag)
        if alloc_tag is not None:
            live.append(alloc_tag)

        # port 1 holds the younger instruction, so it wins an entry named by both
        we = request.we_in & 0b11
        if we == 0b11 and request.wa0 == request.wa1:
            we = 0b10
        self.we = 0 if restore else we
        self.live = live
