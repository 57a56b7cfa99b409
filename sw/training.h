#ifndef MODALYN_TRAINING_H
#define MODALYN_TRAINING_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

// addresses are word addresses, and wait counts cycles of the 500 MHz clk
typedef uint32_t (*modalyn_read_fn)(void *context, uint32_t address);
typedef void (*modalyn_write_fn)(void *context, uint32_t address, uint32_t value);
typedef void (*modalyn_wait_fn)(void *context, uint32_t cycles);

struct modalyn_bus {
    modalyn_read_fn read;
    modalyn_write_fn write;
    modalyn_wait_fn wait;
    void *context;
};

enum modalyn_training_code {
    MODALYN_TRAINING_LOCKED = 0,
    MODALYN_TRAINING_WRONG_ID = 1,
    MODALYN_TRAINING_READBACK = 2,
    MODALYN_TRAINING_POLL_TIMEOUT = 3,
    MODALYN_TRAINING_TERM_TIMEOUT = 4,
    MODALYN_TRAINING_OFFSET_TIMEOUT = 5,
    MODALYN_TRAINING_SYNC_TIMEOUT = 6,
    MODALYN_TRAINING_FAILED_UNFLAGGED = 7,
    MODALYN_TRAINING_NO_LOCK = 8,
    MODALYN_TRAINING_BAD_SETTINGS = 9,
    MODALYN_TRAINING_OFFSET_LINE_LIVE = 10
};

struct modalyn_training_settings {
    uint32_t timeout_cycles;
    int32_t ctle_trim;
    uint32_t poll_interval;
    uint32_t poll_limit;
};

struct modalyn_training_report {
    int32_t code;
    uint32_t id;
    uint32_t status;
    uint32_t state;
    uint32_t term_code;
    int32_t offset_trim;
    uint32_t phase;
    uint32_t select_rising;
    uint32_t select_falling;
    int32_t ctle_trim;
    uint32_t polls;
    uint32_t waited_cycles;
    uint32_t readback_address;
    uint32_t readback_written;
    uint32_t readback_found;
};

void modalyn_training_defaults(struct modalyn_training_settings *settings);
int32_t modalyn_train(const struct modalyn_bus *bus, const struct modalyn_training_settings *settings,
                      struct modalyn_training_report *report);
const char *modalyn_training_name(int32_t code);

#ifdef __cplusplus
}
#endif

#endif
