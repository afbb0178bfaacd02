"""Views of a finished block written from its GDS (LEF: :mod:`onrung.views.lef`)."""
