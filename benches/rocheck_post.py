import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import boost_post

# RO opens in phi1 and O in phi2; F1 is the reference kick of a large line
boost_post.LINES = {
    "ro": {"line": "rol", "driver": "xdro", "channel": "sigr", "reference": "xro", "enable": "en",
           "window": "phi1", "kick": "rok", "gates": "rog", "probe": "vro"},
    "o": {"line": "ol", "driver": "xdo", "channel": "sigo", "reference": "xo", "enable": "en",
          "window": "phi2", "kick": "ok", "gates": "og", "probe": "vo"},
    "f1": {"line": "f1l", "driver": "xdf1", "channel": "sigf", "reference": "xf1", "enable": "en",
           "window": "phi1", "kick": "f1k", "gates": "f1g", "probe": "vf1"},
}
boost_post.IDLE_PROBE = None


def main():
    boost_post.main()


if __name__ == "__main__":
    main()
