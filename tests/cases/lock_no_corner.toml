# A specification with no corner
kind = "cells"
kit = "sky130"
