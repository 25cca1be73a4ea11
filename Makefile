# censlew build
SHELL := /bin/bash
export TMPDIR ?= /tmp
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

.PHONY: all test clean
all:

include $(wildcard mk/*.mk)

clean:
	rm -rf $(BUILD)
