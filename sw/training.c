#include <stddef.h>
#include <string.h>

#include "modalyn.h"
#include "training.h"

#define WORD(name) ((uint32_t)(offsetof(modalyn_t, name) / sizeof(uint32_t)))
#define FIELD(value, reg, field) (((value) & MODALYN__##reg##__##field##_bm) >> MODALYN__##reg##__##field##_bp)

#define EXPECTED_ID ((MODALYN__ID__PART_reset << MODALYN__ID__PART_bp) | \
                     (MODALYN__ID__REVISION_reset << MODALYN__ID__REVISION_bp))

enum { STATE_LOCKED = 5, STATE_FAILED = 6 };

// the pointers dither with the data after lock, so the selects are read several times, a few clk
// apart, and the pair seen most often is reported
enum { SELECT_READS = 16, SELECT_INTERVAL = 3 };

struct session {
    const struct modalyn_bus *bus;
    struct modalyn_training_report *report;
};

static uint32_t read_word(struct session *session, uint32_t address)
{
    return session->bus->read(session->bus->context, address);
}

static void write_word(struct session *session, uint32_t address, uint32_t value)
{
    session->bus->write(session->bus->context, address, value);
}

static void wait_cycles(struct session *session, uint32_t cycles)
{
    session->bus->wait(session->bus->context, cycles);
    session->report->waited_cycles += cycles;
}

static int write_checked(struct session *session, uint32_t address, uint32_t value, uint32_t mask)
{
    uint32_t found;

    write_word(session, address, value);
    found = read_word(session, address) & mask;
    if (found == (value & mask))
        return 0;
    session->report->readback_address = address;
    session->report->readback_written = value & mask;
    session->report->readback_found = found;
    return -1;
}

static int32_t sign_extend(uint32_t value, unsigned width)
{
    uint32_t sign = 1u << (width - 1);
    return (int32_t)((value ^ sign) - sign);
}

static void read_codes(struct session *session)
{
    struct modalyn_training_report *report = session->report;
    uint32_t align;

    report->term_code = FIELD(read_word(session, WORD(TERM)), TERM, CODE);
    report->offset_trim = sign_extend(FIELD(read_word(session, WORD(OFFSET)), OFFSET, TRIM),
                                      MODALYN__OFFSET__TRIM_bw);
    align = read_word(session, WORD(ALIGN));
    report->phase = FIELD(align, ALIGN, PHASE);
    report->select_rising = FIELD(align, ALIGN, SELECT_RISING);
    report->select_falling = FIELD(align, ALIGN, SELECT_FALLING);
#ifdef MODALYN__CTLE__TRIM_bm
    report->ctle_trim = (int32_t)FIELD(read_word(session, WORD(CTLE)), CTLE, TRIM);
#else
    report->ctle_trim = -1;
#endif
}

static void read_settled_selects(struct session *session)
{
    struct modalyn_training_report *report = session->report;
    uint8_t seen[8][8];
    uint32_t read, best = 0;

    memset(seen, 0, sizeof(seen));
    for (read = 0; read < SELECT_READS; read++) {
        uint32_t align, rising, falling;

        wait_cycles(session, SELECT_INTERVAL);
        align = read_word(session, WORD(ALIGN));
        rising = FIELD(align, ALIGN, SELECT_RISING) & 7u;
        falling = FIELD(align, ALIGN, SELECT_FALLING) & 7u;
        seen[rising][falling]++;

        // ties go to the pair that reached the count first
        if (seen[rising][falling] > best) {
            best = seen[rising][falling];
            report->select_rising = rising;
            report->select_falling = falling;
        }
    }
}

static int32_t outcome(uint32_t status)
{
    uint32_t state = FIELD(status, STATUS, STATE);

    if (state == STATE_LOCKED)
        return FIELD(status, STATUS, LOCK) ? MODALYN_TRAINING_LOCKED : MODALYN_TRAINING_NO_LOCK;
    if (FIELD(status, STATUS, TERM_TIMEOUT))
        return MODALYN_TRAINING_TERM_TIMEOUT;
    if (FIELD(status, STATUS, OFFSET_LINE_LIVE))
        return MODALYN_TRAINING_OFFSET_LINE_LIVE;
    if (FIELD(status, STATUS, OFFSET_TIMEOUT))
        return MODALYN_TRAINING_OFFSET_TIMEOUT;
    if (FIELD(status, STATUS, SYNC_TIMEOUT))
        return MODALYN_TRAINING_SYNC_TIMEOUT;
    return MODALYN_TRAINING_FAILED_UNFLAGGED;
}

void modalyn_training_defaults(struct modalyn_training_settings *settings)
{
    settings->timeout_cycles = MODALYN__TIMEOUT__CYCLES_reset;
    settings->ctle_trim = -1;
    settings->poll_interval = 16;
    settings->poll_limit = 256;
}

int32_t modalyn_train(const struct modalyn_bus *bus, const struct modalyn_training_settings *settings,
                      struct modalyn_training_report *report)
{
    struct session session = { bus, report };
    uint32_t timeout_mask = MODALYN__TIMEOUT__CYCLES_bm >> MODALYN__TIMEOUT__CYCLES_bp;
    uint32_t status = 0;
    uint32_t state = 0;

    memset(report, 0, sizeof(*report));
    report->ctle_trim = -1;
    if (!bus || !bus->read || !bus->write || !bus->wait || !settings || settings->poll_interval == 0 ||
        settings->poll_limit == 0 || settings->timeout_cycles == 0 || settings->timeout_cycles > timeout_mask)
        return report->code = MODALYN_TRAINING_BAD_SETTINGS;

    // identification
    report->id = read_word(&session, WORD(ID));
    if (report->id != EXPECTED_ID)
        return report->code = MODALYN_TRAINING_WRONG_ID;

    // idle the sequencer and clear the overrides
    write_word(&session, WORD(CTRL), MODALYN__CTRL__SOFT_RESET_bm);

    // the inverted value first, so that a write which never lands cannot pass on the reset value
    if (write_checked(&session, WORD(TIMEOUT), ~settings->timeout_cycles << MODALYN__TIMEOUT__CYCLES_bp,
                      MODALYN__TIMEOUT__CYCLES_bm) ||
        write_checked(&session, WORD(TIMEOUT), settings->timeout_cycles << MODALYN__TIMEOUT__CYCLES_bp,
                      MODALYN__TIMEOUT__CYCLES_bm))
        return report->code = MODALYN_TRAINING_READBACK;

#ifdef MODALYN__CTLE__TRIM_bm
    if (settings->ctle_trim >= 0) {
        uint32_t trim = (uint32_t)settings->ctle_trim;

        if (trim > (MODALYN__CTLE__TRIM_bm >> MODALYN__CTLE__TRIM_bp))
            return report->code = MODALYN_TRAINING_BAD_SETTINGS;
        if (write_checked(&session, WORD(CTLE), trim << MODALYN__CTLE__TRIM_bp, MODALYN__CTLE__TRIM_bm))
            return report->code = MODALYN_TRAINING_READBACK;
    }
#endif

    // bring-up
    write_word(&session, WORD(CTRL), MODALYN__CTRL__START_bm);
    while (report->polls < settings->poll_limit) {
        wait_cycles(&session, settings->poll_interval);
        status = read_word(&session, WORD(STATUS));
        report->polls++;
        state = FIELD(status, STATUS, STATE);
        if (state == STATE_LOCKED || state == STATE_FAILED)
            break;
    }
    report->status = status;
    report->state = state;

    // a sequencer that never settles is returned to idle, which releases cal_en and reloads the presets
    if (state != STATE_LOCKED && state != STATE_FAILED) {
        write_word(&session, WORD(CTRL), MODALYN__CTRL__SOFT_RESET_bm);
        read_codes(&session);
        return report->code = MODALYN_TRAINING_POLL_TIMEOUT;
    }

    read_codes(&session);
    if (state == STATE_LOCKED)
        read_settled_selects(&session);
    return report->code = outcome(status);
}

const char *modalyn_training_name(int32_t code)
{
    switch (code) {
    case MODALYN_TRAINING_LOCKED: return "locked";
    case MODALYN_TRAINING_WRONG_ID: return "wrong_id";
    case MODALYN_TRAINING_READBACK: return "readback_mismatch";
    case MODALYN_TRAINING_POLL_TIMEOUT: return "poll_timeout";
    case MODALYN_TRAINING_TERM_TIMEOUT: return "term_timeout";
    case MODALYN_TRAINING_OFFSET_TIMEOUT: return "offset_timeout";
    case MODALYN_TRAINING_SYNC_TIMEOUT: return "sync_timeout";
    case MODALYN_TRAINING_FAILED_UNFLAGGED: return "failed_unflagged";
    case MODALYN_TRAINING_NO_LOCK: return "no_lock";
    case MODALYN_TRAINING_BAD_SETTINGS: return "bad_settings";
    case MODALYN_TRAINING_OFFSET_LINE_LIVE: return "offset_line_live";
    default: return "unknown";
    }
}
