/* PSP evaluation with clamped terminal voltages */

#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* The OSDI 0.4 interface as far as this file uses it, declared after the published
 * OSDI header of the simulator: the descriptor's layout up to its eval entry. */
#define EVAL_RET_FLAG_LIM 1u

typedef struct {
    char **names;
    double *vals;
    char **names_str;
    char **vals_str;
} SimParas;

typedef struct {
    SimParas paras;
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} SimInfo;

typedef uint32_t (*EvalFunction)(void *handle, void *inst, void *model, SimInfo *info);

typedef struct {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    void *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params;
    uint32_t num_instance_params;
    uint32_t num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
    uint32_t jacobian_ptr_resist_offset;
    uint32_t num_states;
    uint32_t state_idx_off;
    uint32_t bound_step_offset;
    uint32_t instance_size;
    uint32_t model_size;
    void *access;
    void *setup_model;
    void *setup_instance;
    EvalFunction eval;
} DescriptorHead;

static EvalFunction model_eval;
static uint32_t mapping_offset;
static uint32_t terminals;
static double lowest = -1.0;
static double highest = 2.5;
static unsigned long clamp_count;
static int watch_only;
static double watch_level = 5.0;
static unsigned long watch_lines;
#define RING 20000
#define LINE 200
static char ring[RING][LINE];
static int watch_frozen;
static void *first_instance;
static double pass_worst;
static double pass_time;
static char pass_name[LINE];

typedef struct {
    uint32_t kind;
    const char *name;
} Handle;
static unsigned long eval_count;

/* clamp, then evaluate */
static uint32_t clamped_eval(void *handle, void *inst, void *model, SimInfo *info)
{
    uint32_t *mapping = (uint32_t *)((char *)inst + mapping_offset);
    uint32_t clamped = 0;

    /* In watch mode record each Newton pass's wildest device and leave it alone. */
    if (watch_only) {
        if (!first_instance)
            first_instance = inst;
        if (inst == first_instance && !watch_frozen) {
            if (pass_worst >= watch_level) {
                char *line = ring[watch_lines++ % RING];
                snprintf(line, LINE, "psp_watch: t=%.9e worst %.4g V in %.140s", pass_time, pass_worst, pass_name);
            }
            pass_worst = 0.0;
        }
        for (uint32_t i = 0; i < terminals; i++) {
            double value = info->prev_solve[mapping[i]];
            double size = isnan(value) ? INFINITY : fabs(value);
            if (size > pass_worst) {
                pass_worst = size;
                pass_time = info->abstime;
                snprintf(pass_name, sizeof pass_name, "%s terminal %u", ((Handle *)handle)->name, i);
            }
            if (isnan(value) && !watch_frozen) {
                watch_frozen = 1;
                fprintf(stderr, "psp_watch: first NaN at t=%.9e in %s\n", info->abstime, ((Handle *)handle)->name);
            }
        }
        eval_count++;
        return model_eval(handle, inst, model, info);
    }

    for (uint32_t i = 0; i < terminals; i++) {
        double *value = &info->prev_solve[mapping[i]];
        if (isnan(*value) || *value < lowest) {
            *value = isnan(*value) ? 0.0 : lowest;
            clamped = 1;
        } else if (*value > highest) {
            *value = highest;
            clamped = 1;
        }
    }

    /* The clamped value stays in the solution, so the linearised load agrees with the
     * evaluation and every later device on that node sees it too. */
    uint32_t flags = model_eval(handle, inst, model, info);
    eval_count++;

    if (clamped) {
        clamp_count++;
        flags |= EVAL_RET_FLAG_LIM;
    }
    return flags;
}

/* patch the model library's descriptor */
__attribute__((constructor)) static void install(void)
{
    /* Act in ngspice only, since the preload reaches every program of the run. */
    char program[4096];
    ssize_t length = readlink("/proc/self/exe", program, sizeof program - 1);
    if (length <= 0)
        return;
    program[length] = '\0';
    const char *base = strrchr(program, '/');
    if (strcmp(base ? base + 1 : program, "ngspice") != 0)
        return;

    const char *path = getenv("PSP_CLAMP_LIBRARY");
    if (!path) {
        fprintf(stderr, "psp_clamp: PSP_CLAMP_LIBRARY is not set\n");
        exit(3);
    }
    watch_only = getenv("PSP_WATCH") != NULL;
    if (watch_only)
        watch_level = atof(getenv("PSP_WATCH"));
    const char *low = getenv("PSP_CLAMP_LOW");
    const char *high = getenv("PSP_CLAMP_HIGH");
    if (low)
        lowest = atof(low);
    if (high)
        highest = atof(high);

    /* The model library takes its maths from the program, so load libm for it first. */
    if (!dlopen("libm.so.6", RTLD_NOW | RTLD_GLOBAL)) {
        fprintf(stderr, "psp_clamp: %s\n", dlerror());
        exit(3);
    }
    void *library = dlopen(path, RTLD_NOW | RTLD_GLOBAL);
    if (!library) {
        fprintf(stderr, "psp_clamp: %s\n", dlerror());
        exit(3);
    }
    const uint32_t *count = dlsym(library, "OSDI_NUM_DESCRIPTORS");
    const uint32_t *size = dlsym(library, "OSDI_DESCRIPTOR_SIZE");
    char *descriptors = dlsym(library, "OSDI_DESCRIPTORS");
    void *eval_symbol = dlsym(library, "eval_0");
    if (!count || !size || !descriptors || *count != 1) {
        fprintf(stderr, "psp_clamp: %s has no single OSDI descriptor\n", path);
        exit(3);
    }

    /* Refuse a layout that does not lead to the library's own eval. */
    DescriptorHead *descriptor = (DescriptorHead *)descriptors;
    if (!eval_symbol || (void *)descriptor->eval != eval_symbol) {
        fprintf(stderr, "psp_clamp: the descriptor of %s does not have the expected layout\n", path);
        exit(3);
    }

    model_eval = descriptor->eval;
    mapping_offset = descriptor->node_mapping_offset;
    terminals = descriptor->num_terminals;

    /* The descriptor lies in relocated read-only data, so open its page for the write. */
    long page = sysconf(_SC_PAGESIZE);
    char *start = (char *)((uintptr_t)&descriptor->eval & ~(uintptr_t)(page - 1));
    if (mprotect(start, (size_t)page * 2, PROT_READ | PROT_WRITE) != 0) {
        perror("psp_clamp: mprotect");
        exit(3);
    }
    descriptor->eval = clamped_eval;
    fprintf(stderr, "psp_clamp: %s (%u terminals) clamped to %g .. %g V\n",
            descriptor->name, terminals, lowest, highest);
}

/* report the count */
__attribute__((destructor)) static void report(void)
{
    if (model_eval)
        fprintf(stderr, "psp_clamp: %lu of %lu evaluations clamped\n", clamp_count, eval_count);
    unsigned long first = watch_lines > RING ? watch_lines - RING : 0;
    for (unsigned long i = first; i < watch_lines; i++)
        fprintf(stderr, "%s\n", ring[i % RING]);
}
