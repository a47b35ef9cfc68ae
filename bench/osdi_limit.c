/* Newton limiting for the kit's OSDI BSIM-CMG, loaded into ngspice with LD_PRELOAD.
 *
 * The compiled model has no $limit, so nothing bounds a terminal voltage between Newton iterations. A
 * large time step that lands on a switching edge can send an iterate volts outside the rails, where the
 * gate tunnelling currents overflow to NaN, and ngspice then retries every smaller step from that NaN
 * until it stops with "timestep too small". We hand each device's eval and right-hand-side loader a copy
 * of the previous solution clamped to the rails' neighbourhood and report limiting while a clamp acts,
 * so ngspice iterates on and never accepts a clamped point. A converged solution is the model's own. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* the leading fields of OSDI 0.4's OsdiSimParas, OsdiSimInfo and OsdiDescriptor */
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

typedef struct {
    char *name;
    uint32_t num_nodes, num_terminals;
    void *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params, num_instance_params, num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset, jacobian_ptr_resist_offset;
    uint32_t num_states, state_idx_off;
    uint32_t bound_step_offset;
    uint32_t instance_size, model_size;
    void *access, *setup_model, *setup_instance;
    uint32_t (*eval)(void *handle, void *inst, void *model, SimInfo *info);
    void *load_noise, *load_residual_resist, *load_residual_react, *load_limit_rhs_resist, *load_limit_rhs_react;
    void (*load_spice_rhs_dc)(void *inst, void *model, double *dst, double *prev_solve);
    void (*load_spice_rhs_tran)(void *inst, void *model, double *dst, double *prev_solve, double alpha);
} Descriptor;

#define EVAL_RET_FLAG_LIM 1
#define CAPACITY (1 << 20)

static Descriptor *descriptor;
static uint32_t (*model_eval)(void *, void *, void *, SimInfo *);
static void (*model_rhs_dc)(void *, void *, double *, double *);
static void (*model_rhs_tran)(void *, void *, double *, double *, double);

/* Every supply of the sign-off corners lies inside these bounds with room to spare. */
static double low = -0.7, high = 1.4;

static double *clamped;
static const double *source;
static double source_time = -1;
static uint32_t filled;
static long limited;

static void fail(const char *reason)
{
    fprintf(stderr, "Error: osdi_limit: %s\n", reason);
    abort();
}

/* clamped copy of the previous solution, filled lazily up to the highest node asked for */
static void refresh(const double *previous, double time, uint32_t upto)
{
    if (previous != source || time != source_time) {
        source = previous;
        source_time = time;
        filled = 0;
    }
    if (upto >= CAPACITY)
        fail("node index beyond the clamped copy's capacity");
    for (; filled <= upto; filled++) {
        double value = previous[filled];
        clamped[filled] = value < low ? low : value > high ? high : value;
    }
}

static uint32_t *mapping(void *inst)
{
    return (uint32_t *)((char *)inst + descriptor->node_mapping_offset);
}

static uint32_t highest_node(void *inst)
{
    uint32_t top = 0;
    for (uint32_t k = 0; k < descriptor->num_nodes; k++)
        if (mapping(inst)[k] != UINT32_MAX && mapping(inst)[k] > top)
            top = mapping(inst)[k];
    return top;
}

static bool outside(void *inst, const double *previous)
{
    for (uint32_t k = 0; k < descriptor->num_nodes; k++) {
        uint32_t node = mapping(inst)[k];
        if (node != UINT32_MAX && !(previous[node] >= low && previous[node] <= high))
            return true;
    }
    return false;
}

static uint32_t limited_eval(void *handle, void *inst, void *model, SimInfo *info)
{
    double *previous = info->prev_solve;
    refresh(previous, info->abstime, highest_node(inst));
    bool clamping = outside(inst, previous);
    info->prev_solve = clamped;
    uint32_t flags = model_eval(handle, inst, model, info);
    info->prev_solve = previous;
    if (clamping) {
        limited++;
        flags |= EVAL_RET_FLAG_LIM;
    }
    return flags;
}

/* The right-hand side must be linearised about the same clamped point as eval. */
static void limited_rhs_tran(void *inst, void *model, double *destination, double *previous, double alpha)
{
    refresh(previous, source_time, highest_node(inst));
    model_rhs_tran(inst, model, destination, clamped, alpha);
}

static void limited_rhs_dc(void *inst, void *model, double *destination, double *previous)
{
    refresh(previous, source_time, highest_node(inst));
    model_rhs_dc(inst, model, destination, clamped);
}

static void report(void)
{
    fprintf(stderr, "osdi_limit: %ld limited evaluations\n", limited);
}

static void install(void *library)
{
    const uint32_t *major = dlsym(library, "OSDI_VERSION_MAJOR");
    const uint32_t *minor = dlsym(library, "OSDI_VERSION_MINOR");
    const uint32_t *count = dlsym(library, "OSDI_NUM_DESCRIPTORS");
    const uint32_t *size = dlsym(library, "OSDI_DESCRIPTOR_SIZE");
    descriptor = dlsym(library, "OSDI_DESCRIPTORS");
    if (!major || !minor || !count || !size || !descriptor)
        fail("the OSDI library lacks its version, descriptor count, size or descriptors");
    if (*major != 0 || *minor != 4)
        fail("the descriptor layout here is OSDI 0.4's");
    if (*count != 1 || *size < sizeof(Descriptor))
        fail("expected one OSDI descriptor of at least the known size");
    if (getenv("OSDI_LIMIT_LOW"))
        low = atof(getenv("OSDI_LIMIT_LOW"));
    if (getenv("OSDI_LIMIT_HIGH"))
        high = atof(getenv("OSDI_LIMIT_HIGH"));
    clamped = calloc(CAPACITY, sizeof *clamped);
    if (!clamped)
        fail("no memory for the clamped solution");

    /* the descriptor sits in the library's data, which may share a page with read-only relocations */
    long page = sysconf(_SC_PAGESIZE);
    uintptr_t start = (uintptr_t)descriptor & ~(uintptr_t)(page - 1);
    uintptr_t end = (uintptr_t)descriptor + sizeof(Descriptor);
    if (mprotect((void *)start, end - start, PROT_READ | PROT_WRITE) != 0)
        fail("the OSDI descriptor can't be made writable");
    model_eval = descriptor->eval;
    model_rhs_dc = descriptor->load_spice_rhs_dc;
    model_rhs_tran = descriptor->load_spice_rhs_tran;
    descriptor->eval = limited_eval;
    descriptor->load_spice_rhs_dc = limited_rhs_dc;
    descriptor->load_spice_rhs_tran = limited_rhs_tran;
    atexit(report);
    fprintf(stderr, "osdi_limit: %s iterates clamped to [%g, %g] V\n", descriptor->name, low, high);
}

void *dlopen(const char *file, int mode)
{
    static void *(*system_dlopen)(const char *, int);
    if (!system_dlopen)
        system_dlopen = dlsym(RTLD_NEXT, "dlopen");
    void *library = system_dlopen(file, mode);
    if (library && file && strstr(file, ".osdi") && !descriptor)
        install(library);
    return library;
}
