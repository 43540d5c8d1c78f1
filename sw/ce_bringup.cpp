// =============================================================================
// ce_bringup.cpp -- bring-up and lock supervision of chosenedge
// =============================================================================
#include "ce_bringup.hpp"

namespace {

// -----------------------------------------------------------------------------
// Constants
// -----------------------------------------------------------------------------
constexpr int      restart_needed   = -1;
constexpr uint32_t event_bits       = CE_LOL_EVENT | CE_REF_LOST_EVENT;
constexpr uint32_t reference_bits   = CE_REF_LOST | CE_REF_LOST_EVENT;
constexpr uint32_t band_top         = 3;
constexpr uint32_t half_period_top  = 127;

constexpr ce_config defaults = {
    1,          // search
    0,          // band
    0,          // half_period
    200,        // lock_reads, the specified 2 us cold lock
    1000,       // reference_reads
    100,        // relock_reads, 1 us
    100,        // park_reads
    2,          // restarts
};

const char *const names[] = {
    "ok",
    "no reference",
    "calibration failed",
    "lock time-out",
    "park time-out",
    "restart limit",
    "bus error",
    "unknown register",
    "read-only register",
    "value outside the writable fields",
    "null callback",
    "null config",
    "null result",
    "zero time-out",
    "bad config",
    "not locked",
};
static_assert(sizeof names / sizeof names[0] == CE_CODE_COUNT, "one name for every return code");

// -----------------------------------------------------------------------------
// Checks
// -----------------------------------------------------------------------------
uint32_t field(uint32_t value, unsigned low, unsigned width)
{
    return value >> low & ((1u << width) - 1u);
}

bool known(uint32_t address)
{
    return address <= CE_WATCHDOG && address % 4 == 0;
}

uint32_t writable(uint32_t address)
{
    switch (address) {
    case CE_CTRL:     return CE_CTRL_MASK;
    case CE_STATUS:   return event_bits;
    case CE_WATCHDOG: return CE_WATCHDOG_MASK;
    default:          return 0;
    }
}

bool usable(const ce_bus *bus)
{
    return bus && bus->read && bus->write;
}

int check_config(const ce_config *config)
{
    if (!config)
        return CE_NULL_CONFIG;
    if (!config->lock_reads || !config->reference_reads || !config->relock_reads || !config->park_reads)
        return CE_ZERO_TIMEOUT;
    if (config->search > 1 || config->band > band_top || config->half_period > half_period_top)
        return CE_BAD_CONFIG;
    return CE_OK;
}

// =============================================================================
// Session
// =============================================================================
class Session {
public:
    Session(const ce_bus &bus, const ce_config &config, ce_result &result)
        : bus_(bus), config_(config), result_(result) {}

    int bring_up();
    int service(uint32_t reads);

private:
    int read(uint32_t address, uint32_t &value);
    int write(uint32_t address, uint32_t value);

    int run();
    int start();
    int settle(uint32_t budget, bool after_loss, bool pending = false, uint32_t status = 0);
    int ride_out(uint32_t &status);
    int restart();
    int park();
    int capture();
    int fail(int code);

    const ce_bus    &bus_;
    const ce_config &config_;
    ce_result       &result_;
    uint32_t         restarts_ = 0;
};

// -----------------------------------------------------------------------------
// Bus access
// -----------------------------------------------------------------------------
int Session::read(uint32_t address, uint32_t &value)
{
    ++result_.reads;
    int code = ce_read_register(&bus_, address, &value);
    if (code == CE_OK && address == CE_STATUS)
        result_.status = value;
    return code;
}

int Session::write(uint32_t address, uint32_t value)
{
    ++result_.writes;
    return ce_write_register(&bus_, address, value);
}

// -----------------------------------------------------------------------------
// Start and lock
// -----------------------------------------------------------------------------
int Session::bring_up()
{
    uint32_t ctrl = 0;
    if (int code = read(CE_CTRL, ctrl))
        return code;

    // A start needs a rising ENABLE, so a loop that is already enabled is parked first.
    if (ctrl & CE_CTRL_ENABLE)
        if (int code = park())
            return code;
    return run();
}

int Session::run()
{
    for (;;) {
        int code = start();
        if (code == CE_OK)
            code = settle(config_.lock_reads, false);
        if (code != restart_needed)
            return code;
        if ((code = restart()))
            return code;
    }
}

int Session::start()
{
    uint32_t ctrl = CE_CTRL_ENABLE;
    if (config_.search)
        ctrl |= CE_CTRL_SEARCH;
    else
        ctrl |= config_.band << 4 | config_.half_period << 16;

    if (int code = write(CE_STATUS, event_bits))
        return code;
    return write(CE_CTRL, ctrl);
}

int Session::settle(uint32_t budget, bool after_loss, bool pending, uint32_t status)
{
    uint32_t polls = 0;
    for (;;) {
        if (!pending)
            if (int code = read(CE_STATUS, status))
                return code;
        pending = false;
        ++polls;

        if (status & reference_bits) {
            if (int code = ride_out(status))
                return code;

            // LOCKED was low before this loss, so no codes were held
            budget = config_.lock_reads;
            after_loss = true;
            polls = 0;
            pending = true;
            continue;
        }
        if (status & CE_LOL_EVENT)
            return restart_needed;
        if (status & CE_CAL_FAIL)
            return fail(CE_CALIBRATION_FAILED);
        if (status & CE_LOCKED)
            return capture();
        if (polls >= budget)
            return after_loss ? restart_needed : CE_LOCK_TIMEOUT;
    }
}

// -----------------------------------------------------------------------------
// Reference loss and restart
// -----------------------------------------------------------------------------
// status ends as the first read with REF_LOST clear, the event bit dropped because it was cleared.
int Session::ride_out(uint32_t &status)
{
    ++result_.reference_losses;
    result_.locked = 0;
    if (status & CE_REF_LOST_EVENT)
        if (int code = write(CE_STATUS, CE_REF_LOST_EVENT))
            return code;
    status &= ~CE_REF_LOST_EVENT;

    uint32_t polls = 0;
    while (status & CE_REF_LOST) {
        if (polls == config_.reference_reads)
            return fail(CE_NO_REFERENCE);
        if (int code = read(CE_STATUS, status))
            return code;
        ++polls;
    }
    return CE_OK;
}

int Session::restart()
{
    if (restarts_ == config_.restarts)
        return CE_RESTART_LIMIT;
    ++restarts_;
    ++result_.restarts;
    return park();
}

int Session::park()
{
    result_.locked = 0;
    if (int code = write(CE_CTRL, 0))
        return code;

    for (uint32_t polls = 0; polls < config_.park_reads; ++polls) {
        uint32_t codes = 0;
        if (int code = read(CE_CODES, codes))
            return code;
        if (field(codes, 12, 3) == CE_MODE_PARK)
            return CE_OK;
    }
    return CE_PARK_TIMEOUT;
}

// -----------------------------------------------------------------------------
// Results
// -----------------------------------------------------------------------------
int Session::capture()
{
    uint32_t codes = 0;
    uint32_t config = 0;
    if (int code = read(CE_CODES, codes))
        return code;
    if (int code = read(CE_CONFIG, config))
        return code;

    result_.locked      = 1;
    result_.band        = field(codes, 0, 2);
    result_.coarse      = field(codes, 4, 4);
    result_.fine        = field(codes, 8, 4);
    result_.mode        = field(codes, 12, 3);
    result_.half_period = field(config, 0, 7);
    result_.gain        = field(config, 8, 7);
    return CE_OK;
}

int Session::fail(int code)
{
    uint32_t error = 0;
    if (int bus = read(CE_ERROR, error))
        return bus;

    // E is a 6-bit two's-complement field
    int32_t value = static_cast<int32_t>(field(error, 8, 6));
    result_.cause = field(error, 0, 4);
    result_.error = value >= 32 ? value - 64 : value;
    return code;
}

// -----------------------------------------------------------------------------
// Supervision in lock
// -----------------------------------------------------------------------------
int Session::service(uint32_t reads)
{
    for (uint32_t poll = 0; poll < reads; ++poll) {
        uint32_t status = 0;
        if (int code = read(CE_STATUS, status))
            return code;

        // The loop was locked before every poll here, so a held code gets the short relock wait.
        int code = CE_OK;
        if (status & reference_bits) {
            code = ride_out(status);
            if (code == CE_OK)
                code = settle(config_.relock_reads, true, true, status);
        } else if (status & CE_LOL_EVENT) {
            code = restart_needed;
        } else if (status & CE_CAL_FAIL) {
            code = fail(CE_CALIBRATION_FAILED);
        } else if (!(status & CE_LOCKED)) {
            code = settle(config_.relock_reads, true, true, status);
        }

        if (code == restart_needed) {
            code = restart();
            if (code == CE_OK)
                code = run();
        }
        if (code != CE_OK)
            return code;
    }
    return capture();
}

}  // namespace

// =============================================================================
// C interface
// =============================================================================
extern "C" {

const char *ce_code_name(int code)
{
    if (code < 0 || code >= CE_CODE_COUNT)
        return "unknown code";
    return names[code];
}

void ce_default_config(ce_config *config)
{
    if (config)
        *config = defaults;
}

int ce_read_register(const ce_bus *bus, uint32_t address, uint32_t *value)
{
    if (!usable(bus))
        return CE_NULL_CALLBACK;
    if (!value)
        return CE_NULL_RESULT;
    if (!known(address))
        return CE_BAD_ADDRESS;

    uint32_t word = 0;
    if (bus->read(bus->context, address, &word))
        return CE_BUS_ERROR;
    *value = word;
    return CE_OK;
}

int ce_write_register(const ce_bus *bus, uint32_t address, uint32_t value)
{
    if (!usable(bus))
        return CE_NULL_CALLBACK;
    if (!known(address))
        return CE_BAD_ADDRESS;
    uint32_t mask = writable(address);
    if (!mask)
        return CE_READ_ONLY;
    if (value & ~mask)
        return CE_BAD_VALUE;

    if (bus->write(bus->context, address, value))
        return CE_BUS_ERROR;
    return CE_OK;
}

namespace {

int check_arguments(const ce_bus *bus, const ce_config *config, const ce_result *result)
{
    if (!usable(bus))
        return CE_NULL_CALLBACK;
    if (int code = check_config(config))
        return code;
    if (!result)
        return CE_NULL_RESULT;
    return CE_OK;
}

}  // namespace

int ce_bringup(const ce_bus *bus, const ce_config *config, ce_result *result)
{
    if (int code = check_arguments(bus, config, result))
        return code;

    *result = ce_result{};
    Session session(*bus, *config, *result);
    return session.bring_up();
}

int ce_service(const ce_bus *bus, const ce_config *config, ce_result *result, uint32_t reads)
{
    if (int code = check_arguments(bus, config, result))
        return code;
    if (!reads)
        return CE_ZERO_TIMEOUT;
    if (!result->locked)
        return CE_NOT_LOCKED;

    Session session(*bus, *config, *result);
    return session.service(reads);
}

}  // extern "C"
