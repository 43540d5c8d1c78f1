// =============================================================================
// ce_bringup.hpp -- bring-up and lock supervision of chosenedge
// =============================================================================
#ifndef CE_BRINGUP_HPP
#define CE_BRINGUP_HPP

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

// -----------------------------------------------------------------------------
// Register map
// -----------------------------------------------------------------------------
#define CE_CTRL            0x00u
#define CE_STATUS          0x04u
#define CE_CODES           0x08u
#define CE_ERROR           0x0Cu
#define CE_CONFIG          0x10u
#define CE_WATCHDOG        0x14u

#define CE_CTRL_ENABLE     (1u << 0)
#define CE_CTRL_HOLD       (1u << 1)
#define CE_CTRL_SEARCH     (1u << 2)
#define CE_CTRL_MASK       0x007FFF37u

#define CE_LOCKED          (1u << 0)
#define CE_LOL             (1u << 1)
#define CE_REF_LOST        (1u << 2)
#define CE_CAL_FAIL        (1u << 3)
#define CE_CAL_DONE        (1u << 4)
#define CE_LOL_EVENT       (1u << 8)
#define CE_REF_LOST_EVENT  (1u << 9)

#define CE_WATCHDOG_MASK   0xFu

// CODES.MODE
#define CE_MODE_BAND_SEARCH  0u
#define CE_MODE_WALK         1u
#define CE_MODE_FINE_SEARCH  2u
#define CE_MODE_TRACK        3u
#define CE_MODE_RETURN       4u
#define CE_MODE_PARK         5u
#define CE_MODE_FAIL         6u

// ERROR.CAUSE
#define CE_CAUSE_NONE          0u
#define CE_CAUSE_NO_BAND       1u
#define CE_CAUSE_NO_CHANGES    2u
#define CE_CAUSE_NO_REFERENCE  3u

// -----------------------------------------------------------------------------
// Return codes
// -----------------------------------------------------------------------------
typedef enum ce_code {
    CE_OK                 = 0,
    CE_NO_REFERENCE       = 1,
    CE_CALIBRATION_FAILED = 2,
    CE_LOCK_TIMEOUT       = 3,
    CE_PARK_TIMEOUT       = 4,
    CE_RESTART_LIMIT      = 5,
    CE_BUS_ERROR          = 6,
    CE_BAD_ADDRESS        = 7,
    CE_READ_ONLY          = 8,
    CE_BAD_VALUE          = 9,
    CE_NULL_CALLBACK      = 10,
    CE_NULL_CONFIG        = 11,
    CE_NULL_RESULT        = 12,
    CE_ZERO_TIMEOUT       = 13,
    CE_BAD_CONFIG         = 14,
    CE_NOT_LOCKED         = 15,
    CE_CODE_COUNT         = 16
} ce_code;

// -----------------------------------------------------------------------------
// Bus, configuration and result
// -----------------------------------------------------------------------------

// A callback returns 0 on success and anything else for a bus error.
typedef int (*ce_read_fn)(void *context, uint32_t address, uint32_t *value);
typedef int (*ce_write_fn)(void *context, uint32_t address, uint32_t value);

typedef struct ce_bus {
    ce_read_fn   read;
    ce_write_fn  write;
    void        *context;
} ce_bus;

// Every time-out counts register reads (one bus cycle each, 10 ns at 100 MHz).
typedef struct ce_config {
    uint32_t search;            // 1 for band search, 0 for the preset band and half period
    uint32_t band;
    uint32_t half_period;       // fine positions
    uint32_t lock_reads;        // cold lock, from the ENABLE write
    uint32_t reference_reads;   // REF_LOST set
    uint32_t relock_reads;      // LOCKED after a loss that began in lock
    uint32_t park_reads;        // MODE park after ENABLE is cleared
    uint32_t restarts;
} ce_config;

typedef struct ce_result {
    uint32_t locked;
    uint32_t band;
    uint32_t coarse;
    uint32_t fine;
    uint32_t mode;
    uint32_t half_period;
    uint32_t gain;
    uint32_t cause;
    int32_t  error;
    uint32_t status;
    uint32_t reference_losses;
    uint32_t restarts;
    uint32_t reads;
    uint32_t writes;
} ce_result;

// -----------------------------------------------------------------------------
// Functions
// -----------------------------------------------------------------------------
const char *ce_code_name(int code);
void        ce_default_config(ce_config *config);

int ce_read_register(const ce_bus *bus, uint32_t address, uint32_t *value);
int ce_write_register(const ce_bus *bus, uint32_t address, uint32_t value);

int ce_bringup(const ce_bus *bus, const ce_config *config, ce_result *result);
int ce_service(const ce_bus *bus, const ce_config *config, ce_result *result, uint32_t reads);

#ifdef __cplusplus
}
#endif

#endif
