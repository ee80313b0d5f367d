import os
import sys

print("fake LVS runner stops here")
sys.exit(int(os.environ["FAKE_DECK_EXIT"]))
