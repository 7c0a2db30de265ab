"""Routing track reader (tracks.info)."""

from suvira.errors import KitError
from suvira.kit import read_text


def parse_tracks(text):
    """Return {(layer, 'X' or 'Y'): (offset, pitch)} in um."""
    tracks = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 4 or words[1] not in ("X", "Y"):
            raise KitError(f"line {number} of tracks.info can't be read: {raw.strip()}")
        try:
            tracks[(words[0], words[1])] = (float(words[2]), float(words[3]))
        except ValueError:
            raise KitError(f"line {number} of tracks.info can't be read: {raw.strip()}") from None
    return tracks


def routing_pitch(tracks, layer, direction):
    """Pitch across the wires of a layer routed in DIRECTION (LEF's word)."""
    # Vertical wires sit on X tracks, horizontal wires on Y tracks
    axis = "X" if direction == "VERTICAL" else "Y"
    if (layer, axis) not in tracks:
        raise KitError(f"tracks.info has no {axis} tracks for {layer}")
    return tracks[(layer, axis)][1]


def read_tracks(path):
    return parse_tracks(read_text(path, "tracks.info"))
