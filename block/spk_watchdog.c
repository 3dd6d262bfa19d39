/* Block testbench watchdog */

#include <limits.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include <vpi_user.h>

#define NAME_LENGTH 512

/* one net, or a vector with its watched bits */
typedef struct watched {
    vpiHandle handle;
    char net[NAME_LENGTH];        /* Verilog name in the net list */
    int size;                     /* bits of the net or vector */
    int lsb;                      /* index of bit 0 of the value */
    int msb;
    s_vpi_vecval last;            /* logic value before the change */
    int bits;                     /* watched bits */
    int *bit;                     /* position of each watched bit in the value */
    char (*name)[NAME_LENGTH];    /* name printed for each watched bit */
    PLI_UINT64 *step;             /* time step of each bit's last change */
    long *changes;                /* changes of each bit in that time step */
    int *forced;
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

/* the logic value of a scalar or of a vector of at most 32 bits, without strength */
static s_vpi_vecval word_of(p_vpi_value value)
{
    s_vpi_vecval word = {0, 0};

    if (value->format == vpiVectorVal)
        return value->value.vector[0];
    word.aval = value->value.scalar == vpi1 || value->value.scalar == vpiX;
    word.bval = value->value.scalar == vpiZ || value->value.scalar == vpiX;
    return word;
}

static s_vpi_vecval logic_value(vpiHandle handle, int size)
{
    s_vpi_value value;

    value.format = size == 1 ? vpiScalarVal : vpiVectorVal;
    vpi_get_value(handle, &value);
    return word_of(&value);
}

/* force one watched bit to x */
static void force(watched_t *w, int index)
{
    s_vpi_value value;
    s_vpi_vecval word;

    if (w->forced[index])
        return;
    w->forced[index] = 1;
    if (w->size == 1) {
        value.format = vpiScalarVal;
        value.value.scalar = vpiX;
    } else {
        word = logic_value(w->handle, w->size);
        word.aval |= 1u << w->bit[index];
        word.bval |= 1u << w->bit[index];
        value.format = vpiVectorVal;
        value.value.vector = &word;
    }
    vpi_put_value(w->handle, &value, NULL, vpiForceFlag);
}

/* Count one change of a watched bit in its time step. Past the limit, force
   the bit to x, and after that every watched bit that changes again, because
   $finish takes effect only at the end of a time step, which a loop never
   reaches, and every loop of the netlist runs through a watched net. */
static void count(watched_t *w, int index, PLI_UINT64 now)
{
    long changes;

    if (stopped) {
        force(w, index);
        return;
    }
    if (w->changes[index] == 0 || w->step[index] != now) {
        w->step[index] = now;
        w->changes[index] = 0;
    }
    changes = ++w->changes[index];
    if (changes <= limit)
        return;

    stopped = 1;
    force(w, index);
    vpi_printf("tb: FAIL: watchdog: net %s changed %ld times at %.3f ns, past the limit of %ld "
               "changes of one net in one time step\n",
               w->name[index], changes, (double) now * ns_per_tick, limit);
    vpi_control(vpiFinish, 1);
}

static PLI_INT32 changed(p_cb_data data)
{
    watched_t *w = (watched_t *) data->user_data;
    PLI_UINT64 now = ticks(data->time);
    s_vpi_vecval word = word_of(data->value);
    PLI_UINT32 moved = (word.aval ^ w->last.aval) | (word.bval ^ w->last.bval);
    int index;

    w->last = word;
    for (index = 0; index < w->bits; index++)
        if (moved & (1u << w->bit[index]))
            count(w, index, now);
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
        if (strcmp(watched[i].net, net) == 0)
            return &watched[i];
    if (strlen(net) >= NAME_LENGTH)
        return NULL;
    handle = vpi_handle_by_name((PLI_BYTE8 *) net, NULL);
    if (!handle)
        return NULL;
    watched = realloc(watched, (size_t) (watched_count + 1) * sizeof *watched);
    if (!watched)
        return NULL;
    w = &watched[watched_count++];
    memset(w, 0, sizeof *w);
    w->handle = handle;
    memcpy(w->net, net, strlen(net) + 1);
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
    w->forced = realloc(w->forced, (size_t) w->bits * sizeof *w->forced);
    if (!w->bit || !w->name || !w->step || !w->changes || !w->forced)
        return 0;
    w->bit[w->bits - 1] = position;
    memcpy(w->name[w->bits - 1], name, strlen(name) + 1);
    w->step[w->bits - 1] = 0;
    w->changes[w->bits - 1] = 0;
    w->forced[w->bits - 1] = 0;
    return 1;
}

/* Read the net list and the limit, and watch every net. The net list has
   one line per one-bit net: the name to print, the Verilog name of the net
   or vector, and the bit of the vector or -1, separated by tabs. */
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

        w->last = logic_value(w->handle, w->size);
        memset(&callback, 0, sizeof callback);
        callback.reason = cbValueChange;
        callback.cb_rtn = changed;
        callback.obj = w->handle;
        callback.time = &time;
        callback.value = w->size == 1 ? &scalar : &vector;
        callback.user_data = (PLI_BYTE8 *) w;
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
