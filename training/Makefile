CC = gcc
CFLAGS = -std=c99 -Wall -Wextra -Werror -O2
HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
BUILD ?= $(HERE)../build/training

SOURCES = $(HERE)hawserclock_train.c
HEADERS = $(HERE)hawserclock_train.h $(HERE)hawserclock_regs.h
TEST = $(HERE)../tests/cases/training_test.c

.PHONY: all test clean

all: $(BUILD)/libhawserclock_train.a

$(BUILD)/hawserclock_train.o: $(SOURCES) $(HEADERS)
	mkdir -p $(BUILD)
	$(CC) $(CFLAGS) -c $(SOURCES) -o $@

$(BUILD)/libhawserclock_train.a: $(BUILD)/hawserclock_train.o
	ar rcs $@ $<

$(BUILD)/training_test: $(TEST) $(BUILD)/hawserclock_train.o
	$(CC) $(CFLAGS) -I$(HERE) $(TEST) $(BUILD)/hawserclock_train.o -o $@

test: $(BUILD)/training_test
	$(BUILD)/training_test

clean:
	rm -rf $(BUILD)
