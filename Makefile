PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/garvo.toml
DECKS := la_ac la_compression sampler_codes divider_states pi

.PHONY: setup test lane signoff channel plots clean $(DECKS)

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# LANE AND BENCHES
lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

$(DECKS): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

# GENERATED FILES
channel:
	$(PYTHON) channel/make_channel.py

plots: setup
	$(PYTHON) channel/plot_loss.py

clean:
	rm -rf build
