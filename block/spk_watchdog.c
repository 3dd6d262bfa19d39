/*
 * Watchdog of the pipeline stage testbench, a VPI module for vvp.
 *
 * It counts the value changes of every net that +watch=FILE names within one
 * simulated time step, and when one net's count passes +watch_limit=N it
 * forces that net to x, which breaks any loop through it, prints a FAIL line
 * naming the net and ends the run. Every other net has changed no more often
 * in that time step, so the named net is the one with the most changes.
 *
 * FILE holds one line per one-bit net: the name to print, the Verilog name of
 * the net or vector, and the bit of the vector or -1 for a scalar net, in
 * that order and separated by tabs. python -m spoke_gates.blocktb writes it
 * from the netlist under test. A net that vvp cannot find, a bit outside its
 * vector, a missing or garbled file or limit ends the run with a FAIL line.
 *
 * The count is kept in C because a Verilog process per net, which reads the
 * simulated time at each change, doubled the time vvp spends on the stage's
 * events.
 */

#include <limits.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include <vpi_user.h>

#define NAME_LENGTH 512

/* one net, or one vector of which some bits are watched */
typedef struct watched {
    vpiHandle handle;
    int size;                     /* bits of the net or vector */
    int lsb;                      /* index of bit 0 of the value */
    int msb;
    s_vpi_vecval last;            /* value before the change, for vectors */
    int bits;                     /* watched bits */
    int *bit;                     /* position of each watched bit in the value */
    char (*name)[NAME_LENGTH];    /* name printed for each watched bit */
    PLI_UINT64 *step;             /* time step of each bit's last change */
    long *changes;                /* changes of each bit in that time step */
} watched_t;

static watched_t *watched;
static int watched_count;
static long limit;
static int stopped;
static double ns_per_tick;

static void fail(const char *format, const char *what)
{
    vpi_printf("tb: FAIL: watchdog: ");
    vpi_printf((PLI_BYTE8 *) format, what);
    vpi_printf("\n");
    stopped = 1;
    vpi_control(vpiFinish, 1);
}

static PLI_UINT64 ticks(p_vpi_time time)
{
    return ((PLI_UINT64) time->high << 32) | time->low;
}

/* count one change of bit index of w, and stop the run past the limit */
static void count(watched_t *w, int index, PLI_UINT64 now)
{
    long changes;
    s_vpi_value value;

    if (w->changes[index] == 0 || w->step[index] != now) {
        w->step[index] = now;
        w->changes[index] = 0;
    }
    changes = ++w->changes[index];
    if (changes <= limit || stopped)
        return;
    stopped = 1;

    /* force the net, or its bit of the vector, to x */
    if (w->size == 1) {
        value.format = vpiScalarVal;
        value.value.scalar = vpiX;
        vpi_put_value(w->handle, &value, NULL, vpiForceFlag);
    } else {
        s_vpi_vecval word;
        value.format = vpiVectorVal;
        vpi_get_value(w->handle, &value);
        word = value.value.vector[0];
        word.aval |= 1u << w->bit[index];
        word.bval |= 1u << w->bit[index];
        value.value.vector = &word;
        vpi_put_value(w->handle, &value, NULL, vpiForceFlag);
    }

    vpi_printf("tb: FAIL: watchdog: net %s changed %ld times at %.3f ns, past the limit of %ld "
               "changes of one net in one time step\n",
               w->name[index], changes, (double) now * ns_per_tick, limit);
    vpi_control(vpiFinish, 1);
}

static PLI_INT32 changed(p_cb_data data)
{
    watched_t *w = (watched_t *) data->user_data;
    PLI_UINT64 now = ticks(data->time);
    int index;

    if (w->size == 1) {
        count(w, 0, now);
        return 0;
    }
    {
        s_vpi_vecval word = data->value->value.vector[0];
        PLI_UINT32 moved = (word.aval ^ w->last.aval) | (word.bval ^ w->last.bval);
        w->last = word;
        for (index = 0; index < w->bits && !stopped; index++)
            if (moved & (1u << w->bit[index]))
                count(w, index, now);
    }
    return 0;
}

static const char *argument(const char *prefix)
{
    s_vpi_vlog_info info;
    size_t length = strlen(prefix);
    int i;

    if (!vpi_get_vlog_info(&info))
        return NULL;
    for (i = 0; i < info.argc; i++)
        if (strncmp(info.argv[i], prefix, length) == 0)
            return info.argv[i] + length;
    return NULL;
}

/* the watched entry of a net or vector, made on its first bit */
static watched_t *entry(const char *net)
{
    int i;
    vpiHandle handle;
    watched_t *w;

    for (i = 0; i < watched_count; i++)
        if (strcmp(vpi_get_str(vpiFullName, watched[i].handle), net) == 0)
            return &watched[i];
    handle = vpi_handle_by_name((PLI_BYTE8 *) net, NULL);
    if (!handle)
        return NULL;
    watched = realloc(watched, (size_t) (watched_count + 1) * sizeof *watched);
    if (!watched)
        return NULL;
    w = &watched[watched_count++];
    memset(w, 0, sizeof *w);
    w->handle = handle;
    w->size = vpi_get(vpiSize, handle);
    w->msb = w->size > 1 ? vpi_get(vpiLeftRange, handle) : 0;
    w->lsb = w->size > 1 ? vpi_get(vpiRightRange, handle) : 0;
    return w;
}

static int add_bit(watched_t *w, const char *name, int bit)
{
    int position;

    if (strlen(name) >= NAME_LENGTH || (w->size == 1 && bit >= 0))
        return 0;
    if (w->size > 1) {
        if (w->size > 32 || bit < 0)
            return 0;
        position = w->msb >= w->lsb ? bit - w->lsb : w->lsb - bit;
        if (position < 0 || position >= w->size)
            return 0;
    } else
        position = 0;
    w->bits++;
    w->bit = realloc(w->bit, (size_t) w->bits * sizeof *w->bit);
    w->name = realloc(w->name, (size_t) w->bits * sizeof *w->name);
    w->step = realloc(w->step, (size_t) w->bits * sizeof *w->step);
    w->changes = realloc(w->changes, (size_t) w->bits * sizeof *w->changes);
    if (!w->bit || !w->name || !w->step || !w->changes)
        return 0;
    w->bit[w->bits - 1] = position;
    memcpy(w->name[w->bits - 1], name, strlen(name) + 1);
    w->step[w->bits - 1] = 0;
    w->changes[w->bits - 1] = 0;
    return 1;
}

static PLI_INT32 start(p_cb_data data)
{
    static s_vpi_time time = {vpiSimTime, 0, 0, 0};
    static s_vpi_value scalar = {vpiScalarVal, {0}};
    static s_vpi_value vector = {vpiVectorVal, {0}};
    const char *path = argument("+watch=");
    const char *text = argument("+watch_limit=");
    char line[3 * NAME_LENGTH], *end;
    int nets = 0, i, precision;
    FILE *stream;

    (void) data;
    if (!text || !*text) {
        fail("%s", "no +watch_limit= given");
        return 0;
    }
    limit = strtol(text, &end, 10);
    if (*end || limit < 1 || limit == LONG_MAX) {
        fail("limit %s is not a count", text);
        return 0;
    }
    if (!path || !*path) {
        fail("%s", "no +watch= file given");
        return 0;
    }
    stream = fopen(path, "r");
    if (!stream) {
        fail("%s: missing", path);
        return 0;
    }
    while (fgets(line, sizeof line, stream)) {
        char *name = line, *net, *bit_text;
        long bit;
        watched_t *w;

        if (!strchr(line, '\n')) {
            fclose(stream);
            fail("line of %s too long or not ended", path);
            return 0;
        }
        line[strcspn(line, "\n")] = 0;
        net = strchr(name, '\t');
        bit_text = net ? strchr(net + 1, '\t') : NULL;
        if (!net || !bit_text || strchr(bit_text + 1, '\t')) {
            fclose(stream);
            fail("line not understood: %s", line);
            return 0;
        }
        *net++ = 0;
        *bit_text++ = 0;
        bit = strtol(bit_text, &end, 10);
        if (!*name || !*bit_text || *end || bit < -1 || bit > INT_MAX) {
            fclose(stream);
            fail("line of %s not understood", name);
            return 0;
        }
        w = entry(net);
        if (!w) {
            fclose(stream);
            fail("no net %s in the simulation", net);
            return 0;
        }
        if (!add_bit(w, name, (int) bit)) {
            fclose(stream);
            fail("%s is no one-bit net of the simulation or bit of a vector of at most 32 bits, "
                 "or its name is too long", name);
            return 0;
        }
        nets++;
    }
    fclose(stream);
    if (nets == 0) {
        fail("%s names no net", path);
        return 0;
    }

    precision = vpi_get(vpiTimePrecision, NULL);
    ns_per_tick = 1.0;
    for (i = precision; i < -9; i++)
        ns_per_tick /= 10.0;
    for (i = -9; i < precision; i++)
        ns_per_tick *= 10.0;

    for (i = 0; i < watched_count; i++) {
        s_cb_data callback;
        watched_t *w = &watched[i];

        memset(&callback, 0, sizeof callback);
        callback.reason = cbValueChange;
        callback.cb_rtn = changed;
        callback.obj = w->handle;
        callback.time = &time;
        callback.value = w->size == 1 ? &scalar : &vector;
        callback.user_data = (PLI_BYTE8 *) w;
        if (w->size > 1) {
            s_vpi_value value;
            value.format = vpiVectorVal;
            vpi_get_value(w->handle, &value);
            w->last = value.value.vector[0];
        }
        if (!vpi_register_cb(&callback)) {
            fail("no callback on %s", w->name[0]);
            return 0;
        }
    }
    vpi_printf("tb: watchdog: %d nets, limit %ld changes of one net in one time step\n", nets, limit);
    return 0;
}

static void register_start(void)
{
    s_cb_data callback;

    memset(&callback, 0, sizeof callback);
    callback.reason = cbStartOfSimulation;
    callback.cb_rtn = start;
    vpi_register_cb(&callback);
}

void (*vlog_startup_routines[])(void) = {register_start, NULL};
