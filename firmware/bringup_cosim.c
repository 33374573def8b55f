/* Loiva bring-up on the cosimulation bus */

#define _XOPEN_SOURCE 700

#include <stdio.h>
#include <ucontext.h>

#include "bringup.h"

/* request word to the APB master, response word back */
#define REQUEST_VALID  0x80000000u
#define REQUEST_WRITE  0x40000000u
#define RESPONSE_VALID 0x00020000u
#define RESPONSE_ERROR 0x00010000u

#define ROUTINE_STACK 65536

/* The routine runs on a stack of its own and gives the simulation back at every transfer, so it
 * can poll in a plain loop while the master makes one transfer at a time. */
static ucontext_t simulation;
static ucontext_t routine;
static unsigned char stack[ROUTINE_STACK];
static int started;
static int finished;
static uint32_t request;
static uint32_t response;
static uint32_t cycle;

int bringup_bus(int now, int last);

static uint32_t transfer(uint32_t word)
{
    request = word;
    swapcontext(&routine, &simulation);
    return response;
}

int loiva_read(uint8_t address, uint16_t *value)
{
    uint32_t answer = transfer(REQUEST_VALID | ((uint32_t) (address & 0x3fu) << 16));

    *value = (uint16_t) (answer & 0xffffu);
    return (answer & RESPONSE_VALID) == 0 || (answer & RESPONSE_ERROR) != 0;
}

int loiva_write(uint8_t address, uint16_t value)
{
    uint32_t answer = transfer(REQUEST_VALID | REQUEST_WRITE | ((uint32_t) (address & 0x3fu) << 16) | value);

    return (answer & RESPONSE_VALID) == 0 || (answer & RESPONSE_ERROR) != 0;
}

void bringup_report(const char *line)
{
    printf("bringup: cycle=%lu %s\n", (unsigned long) cycle, line);
    fflush(stdout);
}

static void routine_main(void)
{
    bringup_run(BRINGUP_POLL_LIMIT);
    finished = 1;
}

/* DPI import, called by the master at every clock edge while it is idle */
int bringup_bus(int now, int last)
{
    cycle = (uint32_t) now;
    response = (uint32_t) last;
    request = 0;
    if (finished)
        return 0;
    if (!started) {
        started = 1;
        getcontext(&routine);
        routine.uc_stack.ss_sp = stack;
        routine.uc_stack.ss_size = sizeof stack;
        routine.uc_link = &simulation;
        makecontext(&routine, routine_main, 0);
    }
    swapcontext(&simulation, &routine);
    return (int) request;
}
